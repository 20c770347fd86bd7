// switch cells for tests/test_figures.py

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
