* verdigris-dac: loop gain of dac_buffer in transfer, hold and auto-zero

* supply, reference and bias
.param boosted = {(0.6 + vdds)*10/11}
vsupply vdda_src 0 dc {vdd} ac 0
rsupply vdda_src vdda_l 0.5
lsupply vdda_l vdda 1n
vref_src vref_src 0 dc 0.6 ac 0
rref vref_src vref 50
vboost boost_src 0 {boosted}
rboost boost_src boost 100
xbias nbias vref vdda 0 dac_bias

* switch gates, each through 100 ohm. A boosted gate that is on sits where a booster whose capacitor is ten
* times its load leaves it, 10/11 of vref + vdds, and never at vref + vdds itself.
vgate_f gate_f_src 0 {boosted}
rgate_f gate_f_src gate_f 100
vgate_x gate_x_src 0 {boosted}
rgate_x gate_x_src gate_x 100
vgate_az gate_az_src 0 0
rgate_az gate_az_src gate_az 100
vgate_t gate_t_src 0 0
rgate_t gate_t_src gate_t 100
vgate_r gate_r_src 0 0
rgate_r gate_r_src gate_r 100
vgate_azb gate_azb_src 0 {vdds}
rgate_azb gate_azb_src gate_azb 100

* buffer with V+ tied to vref through both sampler switches; its own S_AZ stays off, and gaz_b, which
* swings to vdds and is not boosted, goes low in auto-zero to switch in the extra compensation as in calibration
xbuffer x out 0 gate_azb boost boost vref nbias vdda 0 dac_buffer

* output load
vload load 0 0.6
xcload out 0 cap_cmim w=36.5u l=36.5u
xrload out load 0 rppd w=1u l=19u b=0

* the array as the feedback network: C_FA, C_FB, S_X, S_T and T with their drawn plate loads;
* every bottom plate on vss and the trims at 10000
vvdds vdds_src 0 {vdds}
rvdds vdds_src vdds 0.5
vgate_fb gate_fb_src 0 0
rgate_fb gate_fb_src gate_fb 100
vgate_rb gate_rb_src 0 {boosted}
rgate_rb gate_rb_src gate_rb 100
vgate_xb gate_xb_src 0 {boosted}
rgate_xb gate_xb_src gate_xb 100
* complements of the feedback gates at vdds swing, for the PMOS halves of the out-side switches
vgate_fab gate_fab_src 0 0
rgate_fab gate_fab_src gate_fab 100
vgate_fbb gate_fbb_src 0 {vdds}
rgate_fbb gate_fbb_src gate_fbb 100
xarray xn out gate_t gate_x gate_xb gate_f gate_fab gate_r gate_fb gate_fbb gate_rb
+ 0 0 0 0 0 0 0 0 0 0 0
+ vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds
+ 0 0 0 0 vdds 0 0 0 0 vdds 0 0 0 0 vdds 0 0 0 0 vdds
+ vref vdds 0 dac_array

* S_AZ is copied outside the cell so that the probe can sit in its loop
xsaz out gate_az xn 0 sg13_lv_nmos w=4u l=0.13u

* loop probe at x (series voltage and shunt current); the inductor gives x its DC level
lprobe out shift 1e6
vshift shift xn 0
vprobe x xn dc 0 ac 0
iprobe 0 xn dc 0 ac 0

* the plain Newton start fails at every operating point here, so go to gmin stepping at once
.option method=gear itl1=500 itl6=500 noopiter
* out and x start at their expected level; gmin stepping alone does not always reach it
.nodeset v(out)=0.6 v(x)=0.6 v(xn)=0.6

.control
op
let von = v(boost_src)
set von = "$&von"
let vlogic = v(vdds_src)
set vlogic = "$&vlogic"

* configurations: C_FA or C_FB joined in transfer and hold, then auto-zero with S_X open and closed.
* Transfer and hold run with out held at 0.3, 0.6 and 0.9 V; auto-zero ties out to x, so only 0.6 V.
set names = ( transfer_a transfer_b hold_a hold_b az_open az_closed )
set on_f = ( 1 0 1 0 0 0 )
set on_r = ( 0 1 0 1 1 1 )
set on_fb = ( 0 1 0 1 0 0 )
set on_rb = ( 1 0 1 0 1 1 )
set on_x = ( 1 1 0 0 0 1 )
set on_t = ( 0 0 1 1 1 0 )
set on_az = ( 0 0 0 0 1 1 )

set level_names = ( low mid high )
set level_shifts = ( -0.3 0 0.3 )

set op_ok = 1
* pm_min stays at -999, which fails the row, until the first loop is measured
set pm_min = -999
set first = 1
foreach index 1 2 3 4 5 6
  set name = $names[$index]
  let gate_f = $on_f[$index]*$von
  let gate_r = $on_r[$index]*$von
  let gate_fb = $on_fb[$index]*$von
  let gate_rb = $on_rb[$index]*$von
  let gate_fab = (1 - $on_f[$index])*$vlogic
  let gate_fbb = (1 - $on_fb[$index])*$vlogic
  let gate_x = $on_x[$index]*$von
  let gate_xb = (1 - $on_x[$index])*$von
  let gate_t = $on_t[$index]*$von
  let gate_az = $on_az[$index]*$von
  let gate_azb = (1 - $on_az[$index])*$vlogic
  alter vgate_f dc = $&gate_f
  alter vgate_r dc = $&gate_r
  alter vgate_fb dc = $&gate_fb
  alter vgate_rb dc = $&gate_rb
  alter vgate_fab dc = $&gate_fab
  alter vgate_fbb dc = $&gate_fbb
  alter vgate_x dc = $&gate_x
  alter vgate_xb dc = $&gate_xb
  alter vgate_t dc = $&gate_t
  alter vgate_az dc = $&gate_az
  alter vgate_azb dc = $&gate_azb
  if $on_az[$index] > 0
    set levels = ( 2 )
  else
    set levels = ( 1 2 3 )
  end

  foreach step $levels
    set level = $level_names[$step]
    set shift = $level_shifts[$step]
    alter vshift dc = $shift
    op
    let held = v(out)
    echo "vout_{$name}_{$level}_v = $&held"
    if abs(held - 0.6 - $shift) > 0.05
      set op_ok = 0
    end
    if abs(v(x) - v(xn)) > 0.001
      set op_ok = 0
    end
    let czen = v(xbuffer.czen)
    echo "czen_{$name}_{$level}_v = $&czen"

    * Middlebrook's double injection: a series voltage, then a shunt current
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
    meas ac fc_{$name}_{$level} when loop_db = 0 fall = 1 from = 1e5
    meas ac phase_{$name}_{$level} find loop_ph when loop_db = 0 fall = 1 from = 1e5
    let pm = 180 + phase_{$name}_{$level}
    let fc_mhz = fc_{$name}_{$level}/1e6
    echo "pm_{$name}_{$level}_deg = $&pm"
    echo "fc_{$name}_{$level}_mhz = $&fc_mhz"
    if $first = 1
      set pm_min = "$&pm"
      set first = 0
    end
    if pm < $pm_min
      set pm_min = "$&pm"
    end
    alter vprobe acmag = 0
    alter iprobe acmag = 0
  end
end
alter vshift dc = 0

* open-loop gain over the output range, hold with C_FA
alter vgate_f dc = $von
alter vgate_r dc = 0
alter vgate_fb dc = 0
alter vgate_rb dc = $von
alter vgate_fab dc = 0
alter vgate_fbb dc = $vlogic
alter vgate_x dc = 0
alter vgate_xb dc = $von
alter vgate_t dc = $von
alter vgate_az dc = 0
alter vgate_azb dc = $vlogic
alter vprobe acmag = 1
foreach step 1 2 3
  set level = $level_names[$step]
  alter vshift dc = $level_shifts[$step]
  op
  ac lin 1 1e3 1e3
  let gain = db(-v(out)/v(x))
  echo "gain_{$level}_db = $&gain"
end
alter vshift dc = 0
op
ac dec 40 1e5 3e9
let open_db = db(-v(out)/v(x))
meas ac ugb when open_db = 0 fall = 1
let ugb_mhz = ugb/1e6
echo "ugb_mhz = $&ugb_mhz"

* supply rejection at 5 MHz, hold, closed loop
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
if pm_bias < $pm_min
  set pm_min = "$&pm_bias"
end
alter vref_src acmag = 0

rusage time
if $op_ok = 1
  echo "pm_deg = $pm_min"
else
  echo "operating point of out more than 50 mV from its held level, pm_deg withheld"
  quit 1
end
.endc
.end
