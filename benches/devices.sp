* devices: sg13_lv threshold, on-resistance and off-current against channel length

* rails
vsup sup 0 {vdds}
vmid mid 0 0.6

* threshold at constant current, source and body together, |vds| = 50 mV
vgn gn 0 0
vtn013 dtn013 0 0.05
vtn025 dtn025 0 0.05
vtn050 dtn050 0 0.05
vtn100 dtn100 0 0.05
xtn013 dtn013 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xtn025 dtn025 gn 0 0 sg13_lv_nmos w=1u l=0.25u
xtn050 dtn050 gn 0 0 sg13_lv_nmos w=1u l=0.5u
xtn100 dtn100 gn 0 0 sg13_lv_nmos w=1u l=1u

vgp gp sup 0
vtp013 dtp013 sup -0.05
vtp025 dtp025 sup -0.05
vtp050 dtp050 sup -0.05
vtp100 dtp100 sup -0.05
xtp013 dtp013 gp sup sup sg13_lv_pmos w=1u l=0.13u
xtp025 dtp025 gp sup sup sg13_lv_pmos w=1u l=0.25u
xtp050 dtp050 gp sup sup sg13_lv_pmos w=1u l=0.5u
xtp100 dtp100 gp sup sup sg13_lv_pmos w=1u l=1u

* on-resistance at 0.6 V, 10 mV across the channel
vrn013 drn013 mid 0.01
vrn025 drn025 mid 0.01
vrn050 drn050 mid 0.01
vrn100 drn100 mid 0.01
xrn013 drn013 sup mid 0 sg13_lv_nmos w=1u l=0.13u
xrn025 drn025 sup mid 0 sg13_lv_nmos w=1u l=0.25u
xrn050 drn050 sup mid 0 sg13_lv_nmos w=1u l=0.5u
xrn100 drn100 sup mid 0 sg13_lv_nmos w=1u l=1u

vrp013 drp013 mid -0.01
vrp025 drp025 mid -0.01
vrp050 drp050 mid -0.01
vrp100 drp100 mid -0.01
xrp013 drp013 0 mid sup sg13_lv_pmos w=1u l=0.13u
xrp025 drp025 0 mid sup sg13_lv_pmos w=1u l=0.25u
xrp050 drp050 0 mid sup sg13_lv_pmos w=1u l=0.5u
xrp100 drp100 0 mid sup sg13_lv_pmos w=1u l=1u

* on-resistance at 0.6 V with a bootstrapped gate (0.6 V + vdds)
vboot boot mid {vdds}
vbn013 dbn013 mid 0.01
vbn025 dbn025 mid 0.01
vbn050 dbn050 mid 0.01
vbn100 dbn100 mid 0.01
xbn013 dbn013 boot mid 0 sg13_lv_nmos w=1u l=0.13u
xbn025 dbn025 boot mid 0 sg13_lv_nmos w=1u l=0.25u
xbn050 dbn050 boot mid 0 sg13_lv_nmos w=1u l=0.5u
xbn100 dbn100 boot mid 0 sg13_lv_nmos w=1u l=1u

* off-current, source at 0.6 V, |vds| = 0.3 V
vgoff03n goff03n 0 0.3
vgoff03p goff03p 0 0.9

vzn013 dzn013 mid 0.3
vzn025 dzn025 mid 0.3
vzn050 dzn050 mid 0.3
vzn100 dzn100 mid 0.3
xzn013 dzn013 mid mid 0 sg13_lv_nmos w=1u l=0.13u
xzn025 dzn025 mid mid 0 sg13_lv_nmos w=1u l=0.25u
xzn050 dzn050 mid mid 0 sg13_lv_nmos w=1u l=0.5u
xzn100 dzn100 mid mid 0 sg13_lv_nmos w=1u l=1u

von013 don013 mid 0.3
von025 don025 mid 0.3
von050 don050 mid 0.3
von100 don100 mid 0.3
xon013 don013 goff03n mid 0 sg13_lv_nmos w=1u l=0.13u
xon025 don025 goff03n mid 0 sg13_lv_nmos w=1u l=0.25u
xon050 don050 goff03n mid 0 sg13_lv_nmos w=1u l=0.5u
xon100 don100 goff03n mid 0 sg13_lv_nmos w=1u l=1u

vzp013 dzp013 mid -0.3
vzp025 dzp025 mid -0.3
vzp050 dzp050 mid -0.3
vzp100 dzp100 mid -0.3
xzp013 dzp013 mid mid sup sg13_lv_pmos w=1u l=0.13u
xzp025 dzp025 mid mid sup sg13_lv_pmos w=1u l=0.25u
xzp050 dzp050 mid mid sup sg13_lv_pmos w=1u l=0.5u
xzp100 dzp100 mid mid sup sg13_lv_pmos w=1u l=1u

vop013 dop013 mid -0.3
vop025 dop025 mid -0.3
vop050 dop050 mid -0.3
vop100 dop100 mid -0.3
xop013 dop013 goff03p mid sup sg13_lv_pmos w=1u l=0.13u
xop025 dop025 goff03p mid sup sg13_lv_pmos w=1u l=0.25u
xop050 dop050 goff03p mid sup sg13_lv_pmos w=1u l=0.5u
xop100 dop100 goff03p mid sup sg13_lv_pmos w=1u l=1u

.control
op

* on-resistance
let ron_n_l013 = 0.01 / (-i(vrn013))
let ron_n_l025 = 0.01 / (-i(vrn025))
let ron_n_l050 = 0.01 / (-i(vrn050))
let ron_n_l100 = 0.01 / (-i(vrn100))
let ron_p_l013 = 0.01 / i(vrp013)
let ron_p_l025 = 0.01 / i(vrp025)
let ron_p_l050 = 0.01 / i(vrp050)
let ron_p_l100 = 0.01 / i(vrp100)
print ron_n_l013 ron_n_l025 ron_n_l050 ron_n_l100
print ron_p_l013 ron_p_l025 ron_p_l050 ron_p_l100
let ronb_n_l013 = 0.01 / (-i(vbn013))
let ronb_n_l025 = 0.01 / (-i(vbn025))
let ronb_n_l050 = 0.01 / (-i(vbn050))
let ronb_n_l100 = 0.01 / (-i(vbn100))
print ronb_n_l013 ronb_n_l025 ronb_n_l050 ronb_n_l100

* off-current, drain current as a positive number
let ioff0_n_l013 = -i(vzn013)
let ioff0_n_l025 = -i(vzn025)
let ioff0_n_l050 = -i(vzn050)
let ioff0_n_l100 = -i(vzn100)
let ioff03_n_l013 = -i(von013)
let ioff03_n_l025 = -i(von025)
let ioff03_n_l050 = -i(von050)
let ioff03_n_l100 = -i(von100)
let ioff0_p_l013 = i(vzp013)
let ioff0_p_l025 = i(vzp025)
let ioff0_p_l050 = i(vzp050)
let ioff0_p_l100 = i(vzp100)
let ioff03_p_l013 = i(vop013)
let ioff03_p_l025 = i(vop025)
let ioff03_p_l050 = i(vop050)
let ioff03_p_l100 = i(vop100)
print ioff0_n_l013 ioff0_n_l025 ioff0_n_l050 ioff0_n_l100
print ioff03_n_l013 ioff03_n_l025 ioff03_n_l050 ioff03_n_l100
print ioff0_p_l013 ioff0_p_l025 ioff0_p_l050 ioff0_p_l100
print ioff03_p_l013 ioff03_p_l025 ioff03_p_l050 ioff03_p_l100

* threshold: gate voltage at 100 nA x W/L
dc vgn 0 1.2 1m
meas dc vth_n_l013 find v(gn) when i(vtn013)=-769.23e-9
meas dc vth_n_l025 find v(gn) when i(vtn025)=-400e-9
meas dc vth_n_l050 find v(gn) when i(vtn050)=-200e-9
meas dc vth_n_l100 find v(gn) when i(vtn100)=-100e-9

dc vgp 0 -1.2 -1m
let vgs_p = v(gp) - v(sup)
meas dc vth_p_l013 find vgs_p when i(vtp013)=769.23e-9
meas dc vth_p_l025 find vgs_p when i(vtp025)=400e-9
meas dc vth_p_l050 find vgs_p when i(vtp050)=200e-9
meas dc vth_p_l100 find vgs_p when i(vtp100)=100e-9
.endc

.end
