* Culvet macro with its output loads
.include $ROOT/cells/culvet_analog.spice

xdut pd ren ben t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 vref1 vref2 loop_ok vccd vdd 0 culvet_analog

* output loads
xcap1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xnext1 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext2 0 vref2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The loop also solves at zero current, so the solver starts on the live branch.
.nodeset v(vref1)=0.28 v(vref2)=0.58 v(xdut.g)=1.2 v(xdut.vb)=0.57 v(xdut.mid)=0.29
