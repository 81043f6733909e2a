* array_weights: MSB weights of dac_array against the bits below them, measured by charge into T

* T is held at 0.6 V through S_X and a 10 ohm source on x, and each step is one charge measurement:
* out falls by 0.3 V across C_FA (8 ns), bits 0 to 5 and the dummy rise together (20 ns), then
* bit 6 rises as they fall (32 ns), bit 7 as bit 6 falls (44 ns), bit 8 as bit 7 falls (56 ns) and
* bit 9 as bit 8 falls (68 ns). Every trim word is at code 0.
.option method=gear reltol=1e-4

* supply through 0.5 ohm and 1 nH, vref through 5 ohm into the macro decoupling
* Through the usual 50 ohm, vref recovers from a bit-9 step with a tau near 1.3 ns, and the plates,
* still following it at the end of a window, hold T off 0.6 V by enough to bias bit 9 by 0.3 units.
vsup vdds_src 0 {vdds}
rsup vdds_src vdds_l 0.5
lsup vdds_l vdds 1n
rlsup vdds_l vdds 1k
vref_src vref_src 0 0.6
rref vref_src vref 5
xdecap vref vdds vdds 0 dac_decap

* x holds T through S_X, and out steps across C_FA
vx x_src 0 0.6
rx x_src x 10
vout out_src 0 pwl(0 0.6 8n 0.6 9n 0.3)
rout out_src out 10

* boosted gates held: S_X and C_FA's switches on, everything else off; gfa_b low puts the PMOS of
* C_FA's out-side switch on too, and gfb_b on vdds keeps C_FB's off
vgx gx 0 {0.9*(0.6+vdds)}
vgfa gfa 0 {0.9*(0.6+vdds)}

* bottom-plate gates through 100 ohm, 1 ns edges (10 to 90 %) with a 0.2 ns gap
vbr0 br0_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr0 br0_src br0 100
vbg0 bg0_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg0 bg0_src bg0 100
vbr1 br1_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr1 br1_src br1 100
vbg1 bg1_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg1 bg1_src bg1 100
vbr2 br2_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr2 br2_src br2 100
vbg2 bg2_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg2 bg2_src bg2 100
vbr3 br3_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr3 br3_src br3 100
vbg3 bg3_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg3 bg3_src bg3 100
vbr4 br4_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr4 br4_src br4 100
vbg4 bg4_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg4 bg4_src bg4 100
vbr5 br5_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbr5 br5_src br5 100
vbg5 bg5_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbg5 bg5_src bg5 100
vbr6 br6_src 0 pwl(0 0 33.45n 0 34.7n {vdds} 44n {vdds} 45.25n 0)
rbr6 br6_src br6 100
vbg6 bg6_src 0 pwl(0 {vdds} 32n {vdds} 33.25n 0 45.45n 0 46.7n {vdds})
rbg6 bg6_src bg6 100
vbr7 br7_src 0 pwl(0 0 45.45n 0 46.7n {vdds} 56n {vdds} 57.25n 0)
rbr7 br7_src br7 100
vbg7 bg7_src 0 pwl(0 {vdds} 44n {vdds} 45.25n 0 57.45n 0 58.7n {vdds})
rbg7 bg7_src bg7 100
vbr8 br8_src 0 pwl(0 0 57.45n 0 58.7n {vdds} 68n {vdds} 69.25n 0)
rbr8 br8_src br8 100
vbg8 bg8_src 0 pwl(0 {vdds} 56n {vdds} 57.25n 0 69.45n 0 70.7n {vdds})
rbg8 bg8_src bg8 100
vbr9 br9_src 0 pwl(0 0 69.45n 0 70.7n {vdds})
rbr9 br9_src br9 100
vbg9 bg9_src 0 pwl(0 {vdds} 68n {vdds} 69.25n 0)
rbg9 bg9_src bg9 100
vbrx brx_src 0 pwl(0 0 21.45n 0 22.7n {vdds} 32n {vdds} 33.25n 0)
rbrx brx_src brx 100
vbgx bgx_src 0 pwl(0 {vdds} 20n {vdds} 21.25n 0 33.45n 0 34.7n {vdds})
rbgx bgx_src bgx 100

xdut x out 0 gx 0 gfa 0 0 0 vdds 0 br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 brx
+ bg0 bg1 bg2 bg3 bg4 bg5 bg6 bg7 bg8 bg9 bgx
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vref vdds 0 dac_array

.control
save i(vx) v(out) v(x) v(xdut.b0) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.b9)
tran 20p 80n

* charge into x since the start, and the steps of out and of the plates, over each 12 ns window
let charge = integ(i(vx))
let starts = vector(6)
let starts[0] = 8n
let starts[1] = 20n
let starts[2] = 32n
let starts[3] = 44n
let starts[4] = 56n
let starts[5] = 68n
let q = vector(6)
let step0 = vector(6)
let step6 = vector(6)
let step7 = vector(6)
let step8 = vector(6)
let step9 = vector(6)
foreach window 0 1 2 3 4 5
  let first = mean(time le starts[$window])*length(time) - 1
  let last = mean(time le starts[$window] + 12n)*length(time) - 1
  let q[$window] = charge[last] - charge[first]
  let step0[$window] = v(xdut.b0)[last] - v(xdut.b0)[first]
  let step6[$window] = v(xdut.b6)[last] - v(xdut.b6)[first]
  let step7[$window] = v(xdut.b7)[last] - v(xdut.b7)[first]
  let step8[$window] = v(xdut.b8)[last] - v(xdut.b8)[first]
  let step9[$window] = v(xdut.b9)[last] - v(xdut.b9)[first]
  if $window eq 0
    let step_out = v(out)[last] - v(out)[first] - v(x)[last] + v(x)[first]
  end
end

* A plate or out that did not make its step leaves a weight unmeasured, so the run is made to fail
* by reading a vector that does not exist, and no figure is printed.
let short = (step_out gt -0.25) + (step0[1] lt 0.5) + (step0[2] gt -0.5) + (step6[2] lt 0.5)
let short = short + (step6[3] gt -0.5) + (step7[3] lt 0.5) + (step7[4] gt -0.5) + (step8[4] lt 0.5)
let short = short + (step8[5] gt -0.5) + (step9[5] lt 0.5)
if short gt 0
  echo "array_weights: a plate or out missed its step, so a weight is not measured"
  let weight_not_measured = no_such_vector
else
  * unit from C_FA, then each weight in units, every window leaning on the one before
  let unit = q[0]/step_out/1024
  let lower = q[1]/unit/step0[1]
  let weight6 = (q[2]/unit - lower*step0[2])/step6[2]
  let weight7 = (q[3]/unit - weight6*step6[3])/step7[3]
  let weight8 = (q[4]/unit - weight7*step7[4])/step8[4]
  let weight9 = (q[5]/unit - weight8*step8[5])/step9[5]
  let unit_ff = unit*1e15
  let extra = abs(lower - 64)
  echo "cu_ff = $&unit_ff"
  echo "lower_cu = $&lower"
  echo "extra_weight_cu = $&extra"

  * calibration from bit 6 up, each MSB against the bits below it with their trims applied
  * (0.25 units a code, 16 nominal, the needed trim inside 0 to 7.75 units)
  let below = lower
  let below_raw = lower
  let margin = 100
  foreach bit 6 7 8 9
    let weight = weight$bit
    let excess = weight - below_raw
    let trim = below - weight
    let code = floor(trim/0.25 + 0.5)
    let code = (code gt 0)*code
    let code = (code lt 31)*code + (code ge 31)*31
    let room = (trim lt 7.75 - trim)*trim + (trim ge 7.75 - trim)*(7.75 - trim)
    let margin = (margin lt room)*margin + (margin ge room)*room
    echo "weight{$bit}_cu = $&weight"
    echo "excess{$bit}_cu = $&excess"
    echo "trim{$bit}_cu = $&trim"
    echo "trim{$bit}_code = $&code"
    let below = below + weight + 0.25*code
    let below_raw = below_raw + weight
  end
  echo "trim_margin_cu = $&margin"
end
.endc
.end
