module dicelo_muller3 (ain,
    aout,
    rin,
    rout,
    VSS,
    VDD);
 input ain;
 output aout;
 input rin;
 output rout;
 inout VSS;
 inout VDD;

 wire c2;
 wire \n[2] ;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
 dicelo_hd__c2s_1 c_1 (.A(rin),
    .B(\n[2] ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(aout));
 sky130_fd_sc_hd__inv_1 i_2 (.A(c2),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(\n[2] ));
 sky130_fd_sc_hd__conb_1 tie (.HI(),
    .LO(c2),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
