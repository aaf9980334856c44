* culvet_iso: output isolation that clamps low
* OUT = IN and EN. With EN low the output holds low whatever IN does, so an
* input from the unpowered rail draws no current.
.subckt culvet_iso IN EN OUT VCCD VSS
XMP1 NX IN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 NX EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 NX IN MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, long to leak little
XMN2 MID EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 OUT NX VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the analog inputs and their wire
XMN3 OUT NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWNX NX VSS 1f
CWIN IN VSS 2f
.ends culvet_iso
