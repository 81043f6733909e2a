* verdigris-dac: output noise of dac_buffer in transfer and hold

* .noise linearises the circuit with every switch frozen in one phase, so vn_uv is an estimate for
* a clocked circuit. vn_sampled_uv adds what S_X freezes on C_F and the kT/C terms of T, the
* feedback reset and the V+ sampler.

* supply, reference and bias
vsupply vdda_src 0 {vdd}
rsupply vdda_src vdda_l 0.5
lsupply vdda_l vdda 1n
vref_src vref_src 0 dc 0.6 ac 1
rref vref_src vref 50
vboost boost_src 0 {0.6+vdds}
rboost boost_src boost 100
xbias nbias vref vdda 0 dac_bias

* switch gates, each through 100 ohm
vgate_f gate_f_src 0 {0.6+vdds}
rgate_f gate_f_src gate_f 100
vgate_x gate_x_src 0 {0.6+vdds}
rgate_x gate_x_src gate_x 100

* buffer with V+ tied to vref through both sampler switches, so their noise is counted
xbuffer x out 0 boost boost boost vref nbias vdda 0 dac_buffer

* output load
vload load 0 0.6
xcload out 0 cap_cmim w=36.5u l=36.5u
xrload out load 0 rppd w=1u l=19u b=0

* feedback capacitor, parasitic at x, array top plate behind S_X
xsfo out gate_f cft 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcf cft cfb cap_cmim w=65.5u l=65.5u
xsfx cfb gate_f x 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcx x 0 cap_cmim w=18.2u l=18.2u
xsx t gate_x x 0 sg13_lv_nmos w=20u l=0.13u ng=4
xct t 0 cap_cmim w=65.5u l=65.5u
xctp t 0 cap_cmim w=18.2u l=18.2u

* DC path from out to x, open above a few kHz
lhold out x 1e6

* corner temperature as a node voltage, for the kT/C terms
btemp temp_node 0 v = temper
rtemp temp_node 0 1k

* a lone rppd (4.9 kohm nominal) to show that the kit's resistors are noisy in .noise
vcheck check_src 0 dc 0.3 ac 1
xrcheck check_src check 0 rppd w=1u l=19u b=0
xccheck check 0 cap_cmim w=10u l=10u

.option method=gear itl1=500 itl6=500
* out and x start at their expected level; gmin stepping alone does not always reach it
.nodeset v(out)=0.6 v(x)=0.6

.control
op
let vout_op_v = v(out)
let kelvin = v(temp_node) + 273.15
echo "vout_op_v = $&vout_op_v"
set op_ok = 1
if abs(vout_op_v - 0.6) > 0.05
  set op_ok = 0
end

* resistor check: density at 1 kHz against 4kTR of 4.9 kohm at 300 K (9.0 nV/sqrt(Hz))
noise v(check) vcheck lin 2 1e3 2e3 1
setplot noise1
let rppd_noise_nv = onoise_spectrum[0]*1e9
let rppd_noise_ratio = rppd_noise_nv/9.0
echo "rppd_noise_nv = $&rppd_noise_nv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* transfer
noise v(out) vref_src dec 20 1e3 1e7 1
setplot noise4
let vn_transfer = onoise_total*1e6
echo "vn_transfer_uv = $&vn_transfer"
set vn_transfer = "$&vn_transfer"

* charge that S_X freezes on C_F: out - x over the whole loop bandwidth, without the V+ switches,
* whose noise is counted below as the sampled kT/C of Chold
noise v(out,x) vref_src dec 20 1e3 3e9 1
setplot noise6
let vplus_switches = onoise_total_n.xbuffer.xss.nsg13_lv_nmos_idid^2 + onoise_total_n.xbuffer.xsh.nsg13_lv_nmos_idid^2
let vplus_switches = vplus_switches + onoise_total_n.xbuffer.xss.nsg13_lv_nmos_flicker^2 + onoise_total_n.xbuffer.xsh.nsg13_lv_nmos_flicker^2
let vplus_switches = vplus_switches + onoise_total_n.xbuffer.xss.nsg13_lv_nmos_ididedge^2 + onoise_total_n.xbuffer.xsh.nsg13_lv_nmos_ididedge^2
let vn_frozen = sqrt(onoise_total^2 - vplus_switches)*1e6
let vn_vplus_switches = sqrt(vplus_switches)*1e6
echo "vn_frozen_uv = $&vn_frozen"
echo "vn_vplus_switches_uv = $&vn_vplus_switches"

* kT/C terms at out: T (C_T 7.1 pF with its parasitic) through C_F (6.6 pF), the reset of C_F,
* and V+ held on Chold (1 pF, equal to Cs) with the transfer's noise gain 1 + C_T/C_F
let kt = 1.380649e-23*op1.kelvin
let c_t = 7.1e-12
let c_f = 6.6e-12
let c_hold = 1e-12
let vn_t = sqrt(kt*c_t)/c_f*1e6
let vn_reset = sqrt(kt/c_f)*1e6
let vn_vplus = (1 + c_t/c_f)*sqrt(kt/c_hold)*1e6
let vn_sampled = sqrt(vn_frozen^2 + vn_t^2 + vn_reset^2 + vn_vplus^2)
echo "vn_kt_c_t_uv = $&vn_t"
echo "vn_kt_c_reset_uv = $&vn_reset"
echo "vn_kt_c_vplus_uv = $&vn_vplus"
echo "vn_sampled_uv = $&vn_sampled"

* hold
alter vgate_x dc = 0
op
if abs(v(out) - 0.6) > 0.05
  set op_ok = 0
end
noise v(out) vref_src dec 20 1e3 1e7 1
setplot noise8
let vn_hold = onoise_total*1e6
echo "vn_hold_uv = $&vn_hold"
set vn_hold = "$&vn_hold"

let vn_max = $vn_transfer
if $vn_hold > vn_max
  let vn_max = $vn_hold
end
if $op_ok = 1
  echo "vn_uv = $&vn_max"
else
  echo "operating point of out outside 0.55 to 0.65 V, vn_uv withheld"
  quit 1
end
.endc
.end
