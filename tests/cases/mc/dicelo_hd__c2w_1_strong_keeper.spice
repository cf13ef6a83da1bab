* DELIBERATE TEST BUG: a weak design for tests/char/test_mc.py, never a cell of the library.
* dicelo_hd__c2w_1's LVS schematic with its keeper NMOS MN4 shortened from 1.5 um to
* 1.2 um: the keeper holds Yb low harder, so that at the fast-N / slow-P mismatch corner (sf_mm)
* the series PMOS of A and B cannot pull Yb up within the overwrite limit in some samples, while
* at tt_mm, ss_mm and fs_mm every sample of the test's draw overwrites it (runs of 2026-12-17,
* 20 samples, seed 1: 14 of 20 fail at sf_mm, none at the others).
.subckt dicelo_hd__c2w_1 A B Y VPWR VGND VPB VNB
XMN1 Yb A na VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 na B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 Yb A pa VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP2 pa B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN3 Y Yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP3 Y Yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN4 Yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
XMP4 Yb Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends
