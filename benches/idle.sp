* ============================================================================
* idle.sp  -  sequencer controls at rest, test mode off
* ============================================================================
* Each control reaches the ladder through the kit's buffer, as the
* sequencer's outputs do in the test-mode bench.

xbuffer_rst_int rst_int vss vdd vss sg13g2_buf_1
xbuffer_step_en step_en vss vdd vss sg13g2_buf_1
xbuffer_hold    hold    vss vdd vss sg13g2_buf_1
xbuffer_mux_en  mux_en  vss vdd vss sg13g2_buf_1
xbuffer_msel1   msel1   vss vdd vss sg13g2_buf_1
xbuffer_msel0   msel0   vss vdd vss sg13g2_buf_1
