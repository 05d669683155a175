* ============================================================================
* model_tone.sp  -  100 kHz tone into the ladder from the ramp's end
* ============================================================================

* 0.1 V differential peak, each side through 500 ohm
vip1  ip1  vss   pwl(0 0 2u {vdd/2})
vips  ips  ip1   sin(0 0.05  100k 2u)
vin1  in1  vss   pwl(0 0 2u {vdd/2})
vins  ins  in1   sin(0 -0.05 100k 2u)
rip   ips  inp   500
rin   ins  inn   500
