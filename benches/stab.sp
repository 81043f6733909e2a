* verdigris-dac: loop gain of dac_buffer in transfer, hold and auto-zero

* supply, reference and bias
vsupply vdda_src 0 dc {vdd} ac 0
rsupply vdda_src vdda_l 0.5
lsupply vdda_l vdda 1n
vref_src vref_src 0 dc 0.6 ac 0
rref vref_src vref 50
vboost boost_src 0 {0.6+vdds}
rboost boost_src boost 100
xbias nbias vref vdda 0 dac_bias

* switch gates, each through 100 ohm
vgate_f gate_f_src 0 {0.6+vdds}
rgate_f gate_f_src gate_f 100
vgate_x gate_x_src 0 {0.6+vdds}
rgate_x gate_x_src gate_x 100
vgate_az gate_az_src 0 0
rgate_az gate_az_src gate_az 100
vgate_t gate_t_src 0 0
rgate_t gate_t_src gate_t 100
vgate_r gate_r_src 0 0
rgate_r gate_r_src gate_r 100
vgate_azb gate_azb_src 0 {0.6+vdds}
rgate_azb gate_azb_src gate_azb 100

* buffer with V+ tied to vref through both sampler switches; its own S_AZ stays off, and gaz_b
* goes low in auto-zero to switch in the extra compensation as in calibration
xbuffer x out 0 gate_azb boost boost vref nbias vdda 0 dac_buffer

* output load
vload load 0 0.6
xcload out 0 cap_cmim w=36.5u l=36.5u
xrload out load 0 rppd w=1u l=19u b=0

* feedback capacitor C_F with a switch at each plate, and the parasitic at x
xsfo out gate_f cft 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcf cft cfb cap_cmim w=65.5u l=65.5u
xsfx cfb gate_f xn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcx xn 0 cap_cmim w=18.2u l=18.2u
xsfr_o cft gate_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2
xsfr_x cfb gate_r vref 0 sg13_lv_nmos w=10u l=0.13u ng=2

* array top plate behind S_X, held at vref by S_T while S_X is open
xsx t gate_x xn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xst vref gate_t t 0 sg13_lv_nmos w=20u l=0.13u ng=4
xct t 0 cap_cmim w=65.5u l=65.5u
xctp t 0 cap_cmim w=18.2u l=18.2u

* S_AZ is copied outside the cell so that the probe can sit in its loop
xsaz out gate_az xn 0 sg13_lv_nmos w=4u l=0.13u

* loop probe at x (series voltage and shunt current); the inductor gives x its DC level
lprobe out shift 1e6
vshift shift xn 0
vprobe x xn dc 0 ac 0
iprobe 0 xn dc 0 ac 0

.option method=gear itl1=500 itl6=500
* out and x start at their expected level; gmin stepping alone does not always reach it
.nodeset v(out)=0.6 v(x)=0.6 v(xn)=0.6

.control
op
let von = v(boost_src)
set von = "$&von"
let vout_op_v = v(out)
let vx_op = v(x)
echo "vout_op_v = $&vout_op_v"
set op_ok = 1
if abs(vout_op_v - 0.6) > 0.05
  set op_ok = 0
end
if abs(vx_op - vout_op_v) > 0.001
  set op_ok = 0
end

* a configuration whose analysis fails keeps this value and fails the row
set pm_bias = -999
set pm_transfer = -999
set pm_hold = -999
set pm_az_open = -999
set pm_az_closed = -999

* transfer
alter vgate_f dc = $von
alter vgate_x dc = $von
alter vgate_az dc = 0
alter vgate_azb dc = $von
alter vgate_t dc = 0
alter vgate_r dc = 0
op
if abs(v(out) - 0.6) > 0.05
  set op_ok = 0
end
let czen_transfer = v(xbuffer.czen)
echo "czen_transfer_v = $&czen_transfer"
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1e3 3e9
set injected = $curplot
let tv = -v(xn)/v(x)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e3 3e9
let ti = (i(vprobe) + 1)/(-i(vprobe))
let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_transfer when loop_db = 0 fall = 1 from = 1e5
meas ac phase_transfer find loop_ph when loop_db = 0 fall = 1 from = 1e5
let pm_transfer = 180 + phase_transfer
let fc_transfer_mhz = fc_transfer/1e6
echo "pm_transfer_deg = $&pm_transfer"
echo "fc_transfer_mhz = $&fc_transfer_mhz"
set pm_transfer = $&pm_transfer

* hold
alter vgate_f dc = $von
alter vgate_x dc = 0
alter vgate_az dc = 0
alter vgate_azb dc = $von
alter vgate_t dc = $von
alter vgate_r dc = 0
op
if abs(v(out) - 0.6) > 0.05
  set op_ok = 0
end
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1e3 3e9
set injected = $curplot
let tv = -v(xn)/v(x)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e3 3e9
let ti = (i(vprobe) + 1)/(-i(vprobe))
let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_hold when loop_db = 0 fall = 1 from = 1e5
meas ac phase_hold find loop_ph when loop_db = 0 fall = 1 from = 1e5
let pm_hold = 180 + phase_hold
let fc_hold_mhz = fc_hold/1e6
echo "pm_hold_deg = $&pm_hold"
echo "fc_hold_mhz = $&fc_hold_mhz"
set pm_hold = $&pm_hold

* az open
alter vgate_f dc = 0
alter vgate_x dc = 0
alter vgate_az dc = $von
alter vgate_azb dc = 0
alter vgate_t dc = $von
alter vgate_r dc = $von
op
if abs(v(out) - 0.6) > 0.05
  set op_ok = 0
end
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1e3 3e9
set injected = $curplot
let tv = -v(xn)/v(x)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e3 3e9
let ti = (i(vprobe) + 1)/(-i(vprobe))
let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_az_open when loop_db = 0 fall = 1 from = 1e5
meas ac phase_az_open find loop_ph when loop_db = 0 fall = 1 from = 1e5
let pm_az_open = 180 + phase_az_open
let fc_az_open_mhz = fc_az_open/1e6
echo "pm_az_open_deg = $&pm_az_open"
echo "fc_az_open_mhz = $&fc_az_open_mhz"
set pm_az_open = $&pm_az_open

* az closed
alter vgate_f dc = 0
alter vgate_x dc = $von
alter vgate_az dc = $von
alter vgate_azb dc = 0
alter vgate_t dc = 0
alter vgate_r dc = $von
op
if abs(v(out) - 0.6) > 0.05
  set op_ok = 0
end
let czen_az = v(xbuffer.czen)
echo "czen_az_v = $&czen_az"
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1e3 3e9
set injected = $curplot
let tv = -v(xn)/v(x)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e3 3e9
let ti = (i(vprobe) + 1)/(-i(vprobe))
let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_az_closed when loop_db = 0 fall = 1 from = 1e5
meas ac phase_az_closed find loop_ph when loop_db = 0 fall = 1 from = 1e5
let pm_az_closed = 180 + phase_az_closed
let fc_az_closed_mhz = fc_az_closed/1e6
echo "pm_az_closed_deg = $&pm_az_closed"
echo "fc_az_closed_mhz = $&fc_az_closed_mhz"
set pm_az_closed = $&pm_az_closed

alter vprobe acmag = 0
alter iprobe acmag = 0

* open-loop gain over the output range, hold configuration
alter vgate_f dc = $von
alter vgate_x dc = 0
alter vgate_az dc = 0
alter vgate_azb dc = $von
alter vgate_t dc = $von
alter vgate_r dc = 0
alter vshift dc = 0
alter vprobe acmag = 1
op
let vout_mid = v(out)
echo "vout_mid_v = $&vout_mid"
ac lin 1 1e3 1e3
let gain_mid_db = db(-v(out)/v(x))
echo "gain_mid_db = $&gain_mid_db"
set gain_mid = $&gain_mid_db
alter vshift dc = -0.3
alter vprobe acmag = 1
op
let vout_low = v(out)
echo "vout_low_v = $&vout_low"
ac lin 1 1e3 1e3
let gain_low_db = db(-v(out)/v(x))
echo "gain_low_db = $&gain_low_db"
set gain_low = $&gain_low_db
alter vshift dc = 0.3
alter vprobe acmag = 1
op
let vout_high = v(out)
echo "vout_high_v = $&vout_high"
ac lin 1 1e3 1e3
let gain_high_db = db(-v(out)/v(x))
echo "gain_high_db = $&gain_high_db"
set gain_high = $&gain_high_db
alter vshift dc = 0
alter vprobe acmag = 1
ac dec 40 1e5 3e9
let open_db = db(-v(out)/v(x))
meas ac ugb when open_db = 0 fall = 1
let ugb_mhz = ugb/1e6
echo "ugb_mhz = $&ugb_mhz"

* supply rejection at 5 MHz, hold configuration, closed loop
alter vprobe acmag = 0
alter vsupply acmag = 1
ac lin 1 5e6 5e6
let psr_hold = -db(v(out))
echo "psr_hold_db = $&psr_hold"
alter vsupply acmag = 0

* forcing loop of dac_bias: the pair compares vref with r, so v(r)/v(vref) = T/(1 + T)
alter vref_src acmag = 1
ac dec 40 1e3 3e9
let bias_h = v(xbias.r)/v(vref)
let bias_loop = bias_h/(1 - bias_h)
let bias_db = db(bias_loop)
let bias_ph = 180/pi*cph(bias_loop)
meas ac fc_bias when bias_db = 0 fall = 1
meas ac phase_bias find bias_ph when bias_db = 0 fall = 1
let pm_bias = 180 + phase_bias
let fc_bias_mhz = fc_bias/1e6
let bias_dc_db = bias_db[0]
echo "pm_bias_deg = $&pm_bias"
echo "fc_bias_mhz = $&fc_bias_mhz"
echo "bias_loop_dc_db = $&bias_dc_db"
set pm_bias = $&pm_bias
alter vref_src acmag = 0

let pm_min = $pm_transfer
if $pm_hold < pm_min
  let pm_min = $pm_hold
end
if $pm_az_open < pm_min
  let pm_min = $pm_az_open
end
* auto-zero runs with S_X closed for most of each az clock, so it counts too
if $pm_az_closed < pm_min
  let pm_min = $pm_az_closed
end
if $pm_bias < pm_min
  let pm_min = $pm_bias
end
if $op_ok = 1
  echo "pm_deg = $&pm_min"
else
  echo "operating point of out outside 0.55 to 0.65 V, pm_deg withheld"
  quit 1
end
.endc
.end
