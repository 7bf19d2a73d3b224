// ----------------------------------------------------------------------
// demo.v   sutrak demo block, two dividers and their selecting mux
// ----------------------------------------------------------------------

module demo (CLK, CLK_N, SELA, SELA_N, OUT, OUT_N, PTOUT, PTOUT_N, PICK, PICK_N,
             VBIAS, VCC, VEE);

    input  CLK;
    input  CLK_N;
    input  SELA;
    input  SELA_N;
    output OUT;
    output OUT_N;
    output PTOUT;
    output PTOUT_N;
    output PICK;
    output PICK_N;
    inout  VBIAS;
    inout  VCC;
    inout  VEE;

    wire   MID;
    wire   MID_N;
    wire   PTMID;
    wire   PTMID_N;
    wire   SEL;
    wire   SEL_N;

    // Divider of conventional latches

    sutrak_latch_1 master (
        .D     (OUT_N),
        .D_N   (OUT),
        .CLK   (CLK),
        .CLK_N (CLK_N),
        .Q     (MID),
        .Q_N   (MID_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    sutrak_latch_1 slave (
        .D     (MID),
        .D_N   (MID_N),
        .CLK   (CLK_N),
        .CLK_N (CLK),
        .Q     (OUT),
        .Q_N   (OUT_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // Divider of pretracking latches

    sutrak_ptlatch_1 ptmaster (
        .D     (PTOUT_N),
        .D_N   (PTOUT),
        .CLK   (CLK),
        .CLK_N (CLK_N),
        .Q     (PTMID),
        .Q_N   (PTMID_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    sutrak_ptlatch_1 ptslave (
        .D     (PTMID),
        .D_N   (PTMID_N),
        .CLK   (CLK_N),
        .CLK_N (CLK),
        .Q     (PTOUT),
        .Q_N   (PTOUT_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // The select arrives at A level and is shifted to B level for the mux

    sutrak_efpair_1 shift (
        .A     (SELA),
        .A_N   (SELA_N),
        .Y     (SEL),
        .Y_N   (SEL_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // PICK follows the PT divider while SELA is high

    sutrak_mux2_1 pick (
        .A     (OUT),
        .A_N   (OUT_N),
        .B     (PTOUT),
        .B_N   (PTOUT_N),
        .S     (SEL),
        .S_N   (SEL_N),
        .Y     (PICK),
        .Y_N   (PICK_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

endmodule
