* cells of the stress tests
.subckt top_cell vdd vss in out ck
xpump ck ga gb vdd vss pump
xcore in out ga gb vdd vss core
.ends top_cell

* boosted gate driver: the gates leave through ga and gb
.subckt pump ck ga gb vdd vss
xmc top ga vdd top sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmk ga vdd k vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmd k ck vss vss sg13_lv_nmos
+ w=1u l=0.13u
xcb top ck cap_cmim w=10u l=10u m=1
xmb gb ck vss vss sg13_lv_nmos w=1u l=0.13u $ plain pull-down
.ends pump

.subckt core a y ga gb vdd vss
xsw1 y ga mid vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xsw2 mid gb a vss sg13_lv_nmos w = 2u l = 0.13u ng=2
xinv a y vdd vss inverter
.ends core

.subckt inverter a y vdd vss
xmn y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmn2 n1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp y a vdd vdd sg13_lv_pmos w={2*0.3u} l=0.13u ng=1 m=1
.ends inverter
