* comparator_offset: input offset of dac_comparator from a slow ramp of out across vref, up and down

.option method=gear reltol=1e-4

* supply through 0.5 ohm and 1 nH, vref through 50 ohm into the macro decoupling
vsup sup 0 pwl(0 0 2n {vdd})
rsup sup sup_l 0.5
lsup sup_l vdda 1n
vgnd vss 0 0
vref_src vref_s vss 0.6
rref vref_s vref 50
cref vref vss 20p

* out from the buffer through 50 ohm into its 2 pF: 0.5 mV a strobe, up and then down
vout out_s vss pwl(0 0.58 100n 0.58 4.1u 0.62 8.1u 0.58)
rout out_s out 50
cout out vss 2p

* strobe through 100 ohm with 200 ps edges, rising 20 ns into each period
vstb stb_s vss pulse(0 {vdds} 20n 200p 200p 24.8n 50n)
rstb stb_s strobe 100

x1 out vref strobe cmp vdda vss dac_comparator
cload cmp vss 5f

.save out vref strobe cmp

.control
tran 1n 8.2u
rusage time

* the strobe before each change of cmp made the decision
meas tran t_up when v(cmp)=0.6 rise=1 td=150n
meas tran t_down when v(cmp)=0.6 fall=1 td=4.15u
* the ramp moves 40 mV in 4 us
let slope = 0.04/4u
let strobe_up = floor((t_up - 20n)/50n)*50n + 20n
let strobe_down = floor((t_down - 20n)/50n)*50n + 20n
meas tran vref_up find v(vref) at=strobe_up
meas tran vref_down find v(vref) at=strobe_down
let in_up = 0.58 + slope*(strobe_up - 100n)
let in_down = 0.62 - slope*(strobe_down - 4.1u)
let offset_up_mv = (in_up - vref_up)*1e3
let offset_down_mv = (in_down - vref_down)*1e3
let offset_mv = 0.5*(offset_up_mv + offset_down_mv)
let offset_abs_mv = abs(offset_mv)
let hysteresis_mv = offset_up_mv - offset_down_mv
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
