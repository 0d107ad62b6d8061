* kagtac model: comparator offset from a staircase of input differences
.include header.spice
.include cells.spice
.include kit_extra.spice
.include solver.spice
.include comparator_bias.spice
.param tc=62.5n tr=30p first=-4m step=0.25m steps=33
.csparam vdd={vdd} tc={tc} first={first} step={step} steps={steps}

vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.1

* Inputs at the top plates' common mode in conversion, each through 10 kohm and
* 30 fF of wire, so the kickback meets a node about as stiff as a top plate
* Step n of the staircase holds from n tc to (n + 1) tc.
.func stair(t) {first + step*floor(t/tc)}
binp inp_src 0 v={vc + stair(time)/2}
binn inn_src 0 v={vc - stair(time)/2}
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 1p
cinn inn 0 1p

* Clock high in the second half of every step, as clkc in conversion
vclk clk_src 0 pulse(0 {vdd} {tc/2} {tr} {tr} {tc/2 - tr} {tc})
rclk clk_src clk 50
xcmp vdda 0 inp inn clk decision decisionb comparator
xbuf cmp decision vdda 0 sg13g2_buf_1

.control
set num_threads=1
save decision inp inn
let tend = steps * tc
tran 0.2n $&tend
let half = vdd / 2
let difference = v(inp) - v(inn)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let at = ($n + 0.95) * tc
  meas tran out$n find v(decision) at=$&at
  let at = ($n + 0.45) * tc
  meas tran diff$n find difference at=$&at
end
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let value = diff$n
  let high = out$n gt half
  echo "step_$n = $&value $&high"
end
.endc
.end
