* ============================================================================
* idle.sp  -  sequencer controls at rest, test mode off
* ============================================================================

vrst  rst_int vss 0
vstep step_en vss 0
vhold hold    vss 0
vmux  mux_en  vss 0
vms0  msel0   vss 0
vms1  msel1   vss 0
