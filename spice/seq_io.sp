* ============================================================================
* seq_io.sp  -  test sequencer in Icarus, bridged and buffered
* ============================================================================

.subckt seq_io clk rst_n test tsel0 tsel1 rst_int step_en hold mux_en msel0 msel1 vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
.model seq_input adc_bridge (in_low={vdd/2} in_high={vdd/2})
ainput [%vd(clk vss) %vd(rst_n vss) %vd(test vss) %vd(tsel1 vss) %vd(tsel0 vss)]
+      [logic_clk logic_rst_n logic_test logic_tsel1 logic_tsel0] seq_input

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Vector ports go most significant bit first, so tsel1 precedes tsel0.
* ngspice lowers the case of a path in sim_args, so the compiled file is
* named relative to the run folder, which holds seq.vvp as a link to
* build/logic/seq.vvp. A run allows one instance and one transient, since
* the Icarus library cannot be started twice.
.model seq_logic d_cosim simulation="ivlng" sim_args=["./seq.vvp"]
alogic [logic_clk logic_rst_n logic_test logic_tsel1 logic_tsel0]
+      [logic_rst_int logic_step_en logic_hold logic_mux_en logic_msel1 logic_msel0] seq_logic

* ----------------------------------------------------------------------------
* Output bridges and buffers
* ----------------------------------------------------------------------------
.model seq_output dac_bridge (out_low=0 out_high={vdd})
aoutput [logic_rst_int logic_step_en logic_hold logic_mux_en logic_msel1 logic_msel0]
+       [%vd(level_rst_int vss) %vd(level_step_en vss) %vd(level_hold vss)
+        %vd(level_mux_en vss) %vd(level_msel1 vss) %vd(level_msel0 vss)] seq_output

xbuffer_rst_int rst_int level_rst_int vdd vss sg13g2_buf_1
xbuffer_step_en step_en level_step_en vdd vss sg13g2_buf_1
xbuffer_hold    hold    level_hold    vdd vss sg13g2_buf_1
xbuffer_mux_en  mux_en  level_mux_en  vdd vss sg13g2_buf_1
xbuffer_msel1   msel1   level_msel1   vdd vss sg13g2_buf_1
xbuffer_msel0   msel0   level_msel0   vdd vss sg13g2_buf_1

.ends seq_io
