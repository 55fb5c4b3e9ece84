current_dac step error over codes 0 to 15, tail held at 0.3 V

Vdd vdd 0 {vdd}

* vbn from a diode of the bias block's reference size, 110 uA
Iref vdd vbn 110u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* Tail held near the low end of its range in the whole circuit, where the
* mirrors have the least headroom (0.29 V at ss_hot, code 8).
Vtail tail 0 0.3

* Code bits through 1 kohm, each at 0 or vdd. The swept source holds the
* code, and the bits are read from it rounded to the nearest integer.
Vcode code 0 0
Bb0 drive0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bb1 drive1 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
Bb2 drive2 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
Bb3 drive3 0 V = {vdd} * floor(floor(v(code) + 0.5) / 8)
Rb0 drive0 cur0 1k
Rb1 drive1 cur1 1k
Rb2 drive2 cur2 1k
Rb3 drive3 cur3 1k

Xdut tail vbn cur0 cur1 cur2 cur3 vdd 0 current_dac

.control
set num_threads=1
save vtail#branch
dc vcode 0 15 1

* every step against the mean step
let current = -i(vtail)
let step = (current[15] - current[0]) / 15
let steps = current[1,15] - current[0,14]
let error = abs(steps - step) / step
let worst = vecmax(error)

let tail_code0_ma = current[0] * 1e3
let tail_code15_ma = current[15] * 1e3
let step_ma = step * 1e3
echo "tail_code0_ma = $&tail_code0_ma"
echo "tail_code15_ma = $&tail_code15_ma"
echo "step_ma = $&step_ma"
echo "step_error = $&worst"
.endc

.end
