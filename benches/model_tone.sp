* ============================================================================
* model_tone.sp  -  three tones into the ladder from the ramp's end
* ============================================================================

* 100 and 190 kHz at 60 mV and 600 kHz at 180 mV differential peak, 0.3 V in
* all; each side through 500 ohm
vip1  ip1  vss   pwl(0 0 2u {vdd/2})
vip2  ip2  ip1   sin(0 0.03  100k 2u)
vip3  ip3  ip2   sin(0 0.03  190k 2u)
vips  ips  ip3   sin(0 0.09  600k 2u)
vin1  in1  vss   pwl(0 0 2u {vdd/2})
vin2  in2  in1   sin(0 -0.03 100k 2u)
vin3  in3  in2   sin(0 -0.03 190k 2u)
vins  ins  in3   sin(0 -0.09 600k 2u)
rip   ips  inp   500
rin   ins  inn   500
