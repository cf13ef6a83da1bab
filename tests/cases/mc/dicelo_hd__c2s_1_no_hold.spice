* DELIBERATE TEST BUG: a made-up netlist for tests/char/test_mc.py, never a cell of the library.
* It carries dicelo_hd__c2s_1's name and ports, but Y follows B through two inverters and no
* device holds Y: of the cell's four hold states, A=0 B=1 Y=0 and A=1 B=0 Y=1 are no DC
* solution (Y goes to B's level), A=0 B=1 Y=1 and A=1 B=0 Y=0 are. The static hold check must
* fail the first two in every sample although its .nodeset starts Y at each state. W and L in um
* (the kit's combined library sets .option scale=1u).
.subckt dicelo_hd__c2s_1 A B Y VPWR VGND VPB VNB
XN1 bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP1 bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN2 Y bb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 Y bb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
