# ----------------------------------------------------------------------
# library.tcl   library-wide values shared by every description
# ----------------------------------------------------------------------

dict create \
    kit              ihp-sg13g2 \
    site             sutrak_cml \
    rows             7 \
    i_pk_ua          2500 \
    v_re_mv          500 \
    v_s_mv           700 \
    v_pd_mv          2300 \
    topologies       {latch mux mux4 efpair driver muxlatch div2 bias fill} \
    built            {latch mux mux4 efpair driver fill} \
    itail_ua         {250 25000} \
    swing_mv         {150 350} \
    pt_swing_min_mv  100 \
    b_offset_mv      870 \
    ef_shift_mv      940 \
    c_high_mv        1200 \
    output_margin    0.15 \
    switch_finger_um 4 \
    switch_ohm_um    650 \
    switch_share     0.04 \
    enable_ohm       2000 \
    nx               {1 10} \
    nx_roles         {latch {track hold clock hold_clock tail} mux {data select tail} mux4 {data select tail} driver {pair tail}} \
    ef_nx            {1 10} \
    ef_sink          {source resistor} \
    followers        {efpair 2 driver 0 mux 0 mux4 0 latch 0 muxlatch 0 div2 0 bias 0 fill 0}
