// ----------------------------------------------------------------------
// demo.v   sutrak demo block, dividers, muxes and line driver
// ----------------------------------------------------------------------

module demo (CLK, CLK_N, SELA, SELA_N, PTSELA, PTSELA_N, EN_IN, OUT, OUT_N, PTOUT, PTOUT_N,
             PICK, PICK_N, CHOICE, CHOICE_N, LINE, LINE_N, VBIAS, VCC, VDD_CMOS, VEE);

    input  CLK;
    input  CLK_N;
    input  SELA;
    input  SELA_N;
    input  PTSELA;
    input  PTSELA_N;
    input  EN_IN;
    output OUT;
    output OUT_N;
    output PTOUT;
    output PTOUT_N;
    output PICK;
    output PICK_N;
    output CHOICE;
    output CHOICE_N;
    output LINE;
    output LINE_N;
    inout  VBIAS;
    inout  VCC;
    inout  VDD_CMOS;
    inout  VEE;

    wire   MID;
    wire   MID_N;
    wire   PTMID;
    wire   PTMID_N;
    wire   SEL;
    wire   SEL_N;
    wire   PTSEL;
    wire   PTSEL_N;
    wire   EN;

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

    // The selects arrive at A level and are shifted to B level for the muxes

    sutrak_efpair_1 shift (
        .A     (SELA),
        .A_N   (SELA_N),
        .Y     (SEL),
        .Y_N   (SEL_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    sutrak_efpair_1 ptshift (
        .A     (PTSELA),
        .A_N   (PTSELA_N),
        .Y     (PTSEL),
        .Y_N   (PTSEL_N),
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

    // CHOICE follows the PT divider while PTSELA is high, and the
    // complement of the chosen divider while SELA is high

    sutrak_mux4_1 choose (
        .A     (OUT),
        .A_N   (OUT_N),
        .B     (OUT_N),
        .B_N   (OUT),
        .C     (PTOUT),
        .C_N   (PTOUT_N),
        .D     (PTOUT_N),
        .D_N   (PTOUT),
        .S0    (SEL),
        .S0_N  (SEL_N),
        .S1    (PTSEL),
        .S1_N  (PTSEL_N),
        .Y     (CHOICE),
        .Y_N   (CHOICE_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // Enable at C level, from the kit's 1.2 V row

    sg13g2_buf_1 enable (
        .A   (EN_IN),
        .X   (EN),
        .VDD (VDD_CMOS),
        .VSS (VEE)
    );

    // PICK leaves the block on open collectors, terminated off the block

    sutrak_ocdrv_1 drive (
        .A     (PICK),
        .A_N   (PICK_N),
        .EN    (EN),
        .Y     (LINE),
        .Y_N   (LINE_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

endmodule
