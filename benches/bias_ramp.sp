Bias block in the macro started from a slow supply ramp, with the blocks it feeds

* supply from 0 V to the corner's vdd in 10 us, then held
.param rise=10u
Vdd vdd 0 PWL(0 0 {rise} {vdd})

* reference current, 1 Mohm and 0.5 pF at the pin
Iref vdd iref {iref}
Rref vdd iref 1Meg
Cref iref 0 0.5p

* The macro with its blocks: band code 0, current code 8 (cur3 driven from
* vdd through 1 kohm, the other code pins on 0 V), the LO outputs open. The
* coils are replaced by their series loss, so the core can't oscillate
* during the 20 us run. The sections' DC shift under a swing is therefore
* not included here. The bias outputs are the macro's inner nets.
Xmacro vdd 0 iref vtune 0 0 0 0 0 0 cur3 lop lon outp outn srcp srcn tail vco_macro
Rtankp vdd outp 7.65
Rtankn vdd outn 7.65
Rsourcep srcp tail 30.6
Rsourcen srcn tail 30.6
Rcur3 vdd cur3 1k

* tune voltage through 1 kohm, 10 pF at the pin
Vtune tune_source 0 0.6
Rtune tune_source vtune 1k
Ctune vtune 0 10p

.control
set num_threads=1
save v(vdd) v(xmacro.vbias) v(xmacro.vbn) v(xmacro.vbuf) v(xmacro.vvar0) v(xmacro.vvar1) v(xmacro.vvar2) i(vdd)

* The same supply as a 1 ns step gives the reference state
alterparam rise=1n
reset
tran 1n 2u 0 10n
foreach node vbias vbn vbuf vvar0 vvar1 vvar2
  let step_$node = v(xmacro.$node)[length(time) - 1]
end

alterparam rise=10u
reset
tran 2n 20u 0 10n

* Final value at 20 us, then the first point after each output last lay
* outside 1% of it. The comparison is written gt because the control
* language reads > as a redirection. The step values are still in the
* first plot (tran1), and the larger of two numbers is taken by arithmetic
* because the run's init defines its own two-argument max().
let index = vector(length(time))
let shift = 0
let latest = 0
foreach node vbias vbn vbuf vvar0 vvar1 vvar2
  let final_$node = v(xmacro.$node)[length(time) - 1]
  let outside = abs(v(xmacro.$node) - final_$node) gt 0.01 * abs(final_$node)
  let settle_$node = time[vecmax(outside * index) + 1]
  let change = abs(final_$node / tran1.step_$node - 1)
  let shift = (shift + change + abs(shift - change)) / 2
  let latest = (latest + settle_$node + abs(latest - settle_$node)) / 2
end

let vbias_v = final_vbias
let vbn_v = final_vbn
let vbuf_v = final_vbuf
let vvar0_v = final_vvar0
let vvar1_v = final_vvar1
let vvar2_v = final_vvar2
let t99_vbias_us = settle_vbias * 1e6
let t99_vbn_us = settle_vbn * 1e6
let t99_vbuf_us = settle_vbuf * 1e6
let t99_vvar0_us = settle_vvar0 * 1e6
let t99_vvar1_us = settle_vvar1 * 1e6
let t99_vvar2_us = settle_vvar2 * 1e6
let t99_last_us = latest * 1e6
let step_shift_pct = shift * 100
let supply_ma = -i(vdd)[length(time) - 1] * 1e3
print vbias_v vbn_v vbuf_v vvar0_v vvar1_v vvar2_v
print t99_vbias_us t99_vbn_us t99_vbuf_us t99_vvar0_us t99_vvar1_us t99_vvar2_us
print t99_last_us step_shift_pct supply_ma
.endc
.end
