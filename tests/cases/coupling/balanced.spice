* written for the tests as plain text in the form of a Magic ext2spice netlist, not extracted, each coupling of one drain equal to its mirror on the other

.subckt flat vss tail dinp dinn inp inn
X0 dinp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X1 dinn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
C0 dinp tail 10.0f
C1 dinn tail 10.0f
C2 dinp inp 8.0f
C3 dinn inn 8.0f
C4 dinp inn 0.7f
C5 dinn inp 0.7f
C6 dinp vss 9.0f
C7 dinn vss 9.0f
C8 dinp dinn 6.0f
C9 tail vss 9.8f
.ends
