// ----------------------------------------------------------------------
// demo.v   sutrak demo block, dividers, muxes and line driver
// ----------------------------------------------------------------------

module demo (CLK, CLK_N, DA, DA_N, DB, DB_N, EN_IN, PICK, PICK_N, CHOICE, CHOICE_N,
             LINE, LINE_N, VBIAS, VCC, VDD_CMOS, VEE);

    input  CLK;
    input  CLK_N;
    input  DA;
    input  DA_N;
    input  DB;
    input  DB_N;
    input  EN_IN;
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

    wire   OUT;
    wire   OUT_N;
    wire   MID;
    wire   MID_N;
    wire   PTOUT;
    wire   PTOUT_N;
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

    // Each divider drives only a follower pair, whose B-level outputs are
    // the mux selects. A divider's loop cannot drive the data pairs of
    // both muxes beside its own master at 50 GHz.

    sutrak_efpair_1 shift (
        .A     (OUT),
        .A_N   (OUT_N),
        .Y     (SEL),
        .Y_N   (SEL_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    sutrak_efpair_1 ptshift (
        .A     (PTOUT),
        .A_N   (PTOUT_N),
        .Y     (PTSEL),
        .Y_N   (PTSEL_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // PICK takes DB while PTSEL is high and DA while it is low

    sutrak_mux2_1 pick (
        .A     (DA),
        .A_N   (DA_N),
        .B     (DB),
        .B_N   (DB_N),
        .S     (PTSEL),
        .S_N   (PTSEL_N),
        .Y     (PICK),
        .Y_N   (PICK_N),
        .VBIAS (VBIAS),
        .VCC   (VCC),
        .VEE   (VEE)
    );

    // CHOICE takes DB or DA as PICK does, inverted while SEL is high

    sutrak_mux4_1 choose (
        .A     (DA),
        .A_N   (DA_N),
        .B     (DA_N),
        .B_N   (DA),
        .C     (DB),
        .C_N   (DB_N),
        .D     (DB_N),
        .D_N   (DB),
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
