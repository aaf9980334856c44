* culvet_seqhdr: header switch of the sequencer's supply, rail sense, sleep control and clock receiver
.subckt culvet_seqhdr PD CLK AWAKE SLEEP CLKS VSEQ VCCD VSS

* PD buffer and header gate
XMPB PDB PD VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, long to leak little
XMNB PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH HG PDB VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the header off within a few ns
XMNH HG PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header
* High-threshold and longer than minimum, so that it leaks a few pA at ff and
* 70 C with PD high. Its width brings the rail and the decoupling below up
* within about 30 ns of PD falling.
XMHDR VSEQ HG VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* decoupling of the switched rail
* Each CLK edge draws its charge from here; VSEQ is at ground with PD high, so
* the gate leaks nothing in power-down.
XMDC VSS VSEQ VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12 ; 10 pF holds VSEQ within 75 mV of VCCD at a CLK edge

* rail sense
* The long pull-down puts the trip point well above half of VCCD, so the
* sequencer leaves reset only once its rail has nearly reached VCCD.
XMPR RAILB VSEQ VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong against XMNR
XMNR RAILB VSEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AWAKE = PD low and the rail up; SLEEP resets the sequencer and clamps its outputs
XMPA1 AWAKE_P PD VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the width for the series pair
XMPA2 AWAKE RAILB AWAKE_P VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA1 AWAKE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2 AWAKE RAILB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS SLEEP AWAKE VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS SLEEP AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock receiver
* The host's 20 ns CLK edge is squared up on VCCD, so that the clock tree on
* the switched rail crosses its threshold once, quickly, while VSEQ droops.
XMPC1 CLKB CLK VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 CLKS CLKB VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with CLK low in power-down, a minimum-length device leaked 50 nA at ff and 70 C
XMNC2 CLKS CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
CWCLKS CLKS VSS 5f
CWHG HG VSS 2f
CWRAILB RAILB VSS 1f
.ends culvet_seqhdr
