* array_blk: bottom plates of dac_array against their levels, with gates from sources on the phase timeline

* Codes 0, 1023, 511, 512, 0 in five 50 ns periods from the clk rise at t = 0. Bit 9 falls in p1 and
* rises in p2 for codes 0 and 511, and the other bits do the reverse for 1023 and 511. The dummy takes
* the phase-1 level 1 under 1023 and 511.
.option method=gear

* supply through 0.5 ohm and 1 nH, vref through 50 ohm into the macro decoupling
vsup vdds_src 0 {vdds}
rsup vdds_src vdds_l 0.5
lsup vdds_l vdds 1n
rlsup vdds_l vdds 1k
vref_src vref_src 0 0.6
rref vref_src vref 50
xdecap vref vdds vdds 0 dac_decap

* buffer stand-ins: virtual ground x and out, each 0.6 V through 100 ohm
vx x_src 0 0.6
rx x_src x 100
vout out_src 0 0.6
rout out_src out 100

* trim words at code 16 (10000)
vtrim_on trim_on 0 {vdds}

* bottom-plate gates through 100 ohm, 1 ns edges (10 to 90 %) with a 0.2 ns gap. The phase-1 levels
* move 1.5 ns after the clk rise and the phase-3 levels 15.9 ns after it, as p1e falls.
vbr0 br0_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr0 br0_src br0 100
vbg0 bg0_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg0 bg0_src bg0 100
vbr1 br1_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr1 br1_src br1 100
vbg1 bg1_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg1 bg1_src bg1 100
vbr2 br2_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr2 br2_src br2 100
vbg2 bg2_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg2 bg2_src bg2 100
vbr3 br3_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr3 br3_src br3 100
vbg3 bg3_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg3 bg3_src bg3 100
vbr4 br4_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr4 br4_src br4 100
vbg4 bg4_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg4 bg4_src bg4 100
vbr5 br5_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr5 br5_src br5 100
vbg5 bg5_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg5 bg5_src bg5 100
vbr6 br6_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr6 br6_src br6 100
vbg6 bg6_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg6 bg6_src bg6 100
vbr7 br7_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr7 br7_src br7 100
vbg7 bg7_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg7 bg7_src bg7 100
vbr8 br8_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbr8 br8_src br8 100
vbg8 bg8_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbg8 bg8_src bg8 100
vbr9 br9_src 0 pwl(0 {vdds} 1.5n {vdds} 2.75n 0 17.35n 0 18.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds} 201.5n {vdds} 202.75n 0 217.35n 0 218.6n {vdds})
rbr9 br9_src br9 100
vbg9 bg9_src 0 pwl(0 0 2.95n 0 4.2n {vdds} 15.9n {vdds} 17.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0 202.95n 0 204.2n {vdds} 215.9n {vdds} 217.15n 0)
rbg9 bg9_src bg9 100
vbrx brx_src 0 pwl(0 0 52.95n 0 54.2n {vdds} 65.9n {vdds} 67.15n 0 102.95n 0 104.2n {vdds} 115.9n {vdds} 117.15n 0)
rbrx brx_src brx 100
vbgx bgx_src 0 pwl(0 {vdds} 51.5n {vdds} 52.75n 0 67.35n 0 68.6n {vdds} 101.5n {vdds} 102.75n 0 117.35n 0 118.6n {vdds})
rbgx bgx_src bgx 100

* boosted gates through 100 ohm with 0.3 ns edges: gt in p1e (0.5 to 15.6 ns), gx in p3 (22 to 41 ns),
* gx_b its complement. C_FB joins in even periods and C_FA in odd ones, each reset in the p1 before.
vgt gt_src 0 pwl(0 0 0.5n 0 0.8n {0.9*(0.6+vdds)} 15.6n {0.9*(0.6+vdds)} 15.9n 0 50.5n 0 50.8n {0.9*(0.6+vdds)} 65.6n {0.9*(0.6+vdds)} 65.9n 0 100.5n 0 100.8n {0.9*(0.6+vdds)} 115.6n {0.9*(0.6+vdds)} 115.9n 0 150.5n 0 150.8n {0.9*(0.6+vdds)} 165.6n {0.9*(0.6+vdds)} 165.9n 0 200.5n 0 200.8n {0.9*(0.6+vdds)} 215.6n {0.9*(0.6+vdds)} 215.9n 0)
rgt gt_src gt 100
vgx gx_src 0 pwl(0 0 22n 0 22.3n {0.9*(0.6+vdds)} 41n {0.9*(0.6+vdds)} 41.3n 0 72n 0 72.3n {0.9*(0.6+vdds)} 91n {0.9*(0.6+vdds)} 91.3n 0 122n 0 122.3n {0.9*(0.6+vdds)} 141n {0.9*(0.6+vdds)} 141.3n 0 172n 0 172.3n {0.9*(0.6+vdds)} 191n {0.9*(0.6+vdds)} 191.3n 0 222n 0 222.3n {0.9*(0.6+vdds)} 241n {0.9*(0.6+vdds)} 241.3n 0)
rgx gx_src gx 100
vgx_b gx_b_src 0 pwl(0 {0.9*(0.6+vdds)} 22n {0.9*(0.6+vdds)} 22.3n 0 41n 0 41.3n {0.9*(0.6+vdds)} 72n {0.9*(0.6+vdds)} 72.3n 0 91n 0 91.3n {0.9*(0.6+vdds)} 122n {0.9*(0.6+vdds)} 122.3n 0 141n 0 141.3n {0.9*(0.6+vdds)} 172n {0.9*(0.6+vdds)} 172.3n 0 191n 0 191.3n {0.9*(0.6+vdds)} 222n {0.9*(0.6+vdds)} 222.3n 0 241n 0 241.3n {0.9*(0.6+vdds)})
rgx_b gx_b_src gx_b 100
vgfa gfa_src 0 pwl(0 {0.9*(0.6+vdds)} 22n {0.9*(0.6+vdds)} 22.3n 0 72n 0 72.3n {0.9*(0.6+vdds)} 122n {0.9*(0.6+vdds)} 122.3n 0 172n 0 172.3n {0.9*(0.6+vdds)} 222n {0.9*(0.6+vdds)} 222.3n 0)
rgfa gfa_src gfa 100
vgfb gfb_src 0 pwl(0 0 22n 0 22.3n {0.9*(0.6+vdds)} 72n {0.9*(0.6+vdds)} 72.3n 0 122n 0 122.3n {0.9*(0.6+vdds)} 172n {0.9*(0.6+vdds)} 172.3n 0 222n 0 222.3n {0.9*(0.6+vdds)} 272n {0.9*(0.6+vdds)} 272.3n 0)
rgfb gfb_src gfb 100
* complements of gfa and gfb at vdds swing, for the PMOS halves of the out-side switches
vgfa_b gfa_b_src 0 pwl(0 0 22n 0 22.3n {vdds} 72n {vdds} 72.3n 0 122n 0 122.3n {vdds} 172n {vdds} 172.3n 0 222n 0 222.3n {vdds})
rgfa_b gfa_b_src gfa_b 100
vgfb_b gfb_b_src 0 pwl(0 {vdds} 22n {vdds} 22.3n 0 72n 0 72.3n {vdds} 122n {vdds} 122.3n 0 172n 0 172.3n {vdds} 222n {vdds} 222.3n 0 272n 0 272.3n {vdds})
rgfb_b gfb_b_src gfb_b 100
vgfa_r gfa_r_src 0 pwl(0 0 50.5n 0 50.8n {0.9*(0.6+vdds)} 66n {0.9*(0.6+vdds)} 66.3n 0 150.5n 0 150.8n {0.9*(0.6+vdds)} 166n {0.9*(0.6+vdds)} 166.3n 0)
rgfa_r gfa_r_src gfa_r 100
vgfb_r gfb_r_src 0 pwl(0 0 0.5n 0 0.8n {0.9*(0.6+vdds)} 16n {0.9*(0.6+vdds)} 16.3n 0 100.5n 0 100.8n {0.9*(0.6+vdds)} 116n {0.9*(0.6+vdds)} 116.3n 0 200.5n 0 200.8n {0.9*(0.6+vdds)} 216n {0.9*(0.6+vdds)} 216.3n 0)
rgfb_r gfb_r_src gfb_r 100

xdut x out gt gx gx_b gfa gfa_b gfa_r gfb gfb_b gfb_r br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 brx
+ bg0 bg1 bg2 bg3 bg4 bg5 bg6 bg7 bg8 bg9 bgx
+ 0 0 0 0 trim_on 0 0 0 0 trim_on 0 0 0 0 trim_on 0 0 0 0 trim_on
+ vref vdds 0 dac_array

.control
save v(vref) v(vdds) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6)
+ v(xdut.b7) v(xdut.b8) v(xdut.b9) v(xdut.bx) v(br0) v(br1) v(br2) v(br3) v(br4) v(br5) v(br6)
+ v(br7) v(br8) v(br9) v(brx) v(xdut.tb6_4) v(xdut.tb7_4) v(xdut.tb8_4) v(xdut.tb9_4)
tran 20p 250n

* values at the judged instants are read off the 20 ps grid of the run, so no measure is printed
linearize
let supply = v(vdds)[0]

* A plate's level is vref while its br is high and 0 otherwise, read from the gate at that instant.
* Periods 1 to 4 are judged, and period 0 only brings the plates from their start.
let worst = 0
let residue = 0
foreach plate 0 1 2 3 4 5 6 7 8 9 x
  let p1e_max = 0
  let p3_max = 0
  foreach period 1 2 3 4
    let at_p1e = $period*2500 + 780
    let at_p3s = $period*2500 + 1100
    let at_p3e = $period*2500 + 2050
    let level_p1e = v(br$plate)[at_p1e] gt 0.5*supply
    let level_p3 = v(br$plate)[at_p3e] gt 0.5*supply
    let error_p1e = abs(v(xdut.b$plate)[at_p1e] - level_p1e*v(vref)[at_p1e])*1e3
    let error_p3 = abs(v(xdut.b$plate)[at_p3e] - level_p3*v(vref)[at_p3e])*1e3
    let p1e_max = (p1e_max gt error_p1e)*p1e_max + (p1e_max le error_p1e)*error_p1e
    let p3_max = (p3_max gt error_p3)*p3_max + (p3_max le error_p3)*error_p3
    * plates that moved as p1e fell, against their 0.6 V step, when p3 starts
    let moved = (level_p1e ne level_p3)*abs(v(xdut.b$plate)[at_p3s] - level_p3*v(vref)[at_p3s])/0.6*100
    let residue = (residue gt moved)*residue + (residue le moved)*moved
  end
  echo "b{$plate}_p1e_mv = $&p1e_max"
  echo "b{$plate}_p3_mv = $&p3_max"
  let worst = (worst gt p1e_max)*worst + (worst le p1e_max)*p1e_max
  let worst = (worst gt p3_max)*worst + (worst le p3_max)*p3_max
end
echo "plate_error_max_mv = $&worst"
echo "step_residue_max_pct = $&residue"

* trim capacitors at code 16 against their plates
let trim_worst = 0
foreach bit 6 7 8 9
  foreach period 1 2 3 4
    let at_p1e = $period*2500 + 780
    let at_p3e = $period*2500 + 2050
    let gap = abs(v(xdut.tb{$bit}_4)[at_p1e] - v(xdut.b$bit)[at_p1e])*1e3
    let trim_worst = (trim_worst gt gap)*trim_worst + (trim_worst le gap)*gap
    let gap = abs(v(xdut.tb{$bit}_4)[at_p3e] - v(xdut.b$bit)[at_p3e])*1e3
    let trim_worst = (trim_worst gt gap)*trim_worst + (trim_worst le gap)*gap
  end
end
echo "trim_error_max_mv = $&trim_worst"
.endc
.end
