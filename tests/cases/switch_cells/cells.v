// switch cells for the figure and side-state tests

module switch__inv_strong_pulldown (Y, A, KAPWR, VGND, VNB, VPB, VPWR);
    output Y;
    input A;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    not not0 (Y, A);
endmodule

module switch__inv_strong_pullup (Y, A, KAPWR, VGND, VNB, VPB, VPWR);
    output Y;
    input A;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    not not0 (Y, A);
endmodule

module switch__inv_driver (Y, A, KAPWR, VGND, VNB, VPB, VPWR);
    output Y;
    input A;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    not not0 (Y, A);
endmodule

module switch__aoi_weak_c (Y, A, B, C, KAPWR, VGND, VNB, VPB, VPWR);
    output Y;
    input A;
    input B;
    input C;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    wire or0_out;
    or or0 (or0_out, B, C);
    nand nand0 (Y, A, or0_out);
endmodule

module switch__isolation_switched_load (X, A, SLEEP, KAPWR, VGND, VNB, VPB, VPWR);
    output X;
    input A;
    input SLEEP;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    wire not0_out;
    not not0 (not0_out, SLEEP);
    and and0 (X, A, not0_out);
endmodule

module switch__inv_plain (Y, A, KAPWR, VGND, VNB, VPB, VPWR);
    output Y;
    input A;
    input KAPWR;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    not not0 (Y, A);
endmodule
