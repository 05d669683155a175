* ============================================================================
* hold_damp.sp  -  output damping load closed while held
* ============================================================================
* In hold every branch switch is open and the amplifier sees only its
* feedback and wire capacitance. This load puts a series RC on each output
* only then. The virtual ground floats, so the held charge stays on the
* integrating capacitor and the output returns to its held level.

.subckt hold_damp outp outn vcm hd hdb vdd vss

* switches, about 1 to 4 kohm over the output range
xswp  outp  dp    hd hdb vdd vss                               sw_tg
xswn  outn  dn    hd hdb vdd vss                               sw_tg

* capacitors, bottom plates on vcm; 0.5 pF keeps integrator 2 at 57.6 deg
* in hold at ff, 1.32 V, -20 C (1 pF gave 66.8 deg with twice the kick)
xcp   dp    vcm   cap_cmim w=18.26u l=18.26u
xcn   dn    vcm   cap_cmim w=18.26u l=18.26u
.ends hold_damp
