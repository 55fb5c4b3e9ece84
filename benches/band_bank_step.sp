band_bank capacitance step of each bit, differential, 4.87 GHz

.param code0=0 code1=0 code2=0

Vdd vdd 0 {vdd}
Vb0 drive0 0 {code0*vdd}
Vb1 drive1 0 {code1*vdd}
Vb2 drive2 0 {code2*vdd}
Rb0 drive0 band0 1k
Rb1 drive1 band1 1k
Rb2 drive2 band2 1k

* tank nodes fed from vdd as through the coil's centre tap
Lp vdd outp 1m
Ln vdd outn 1m
* 1 A across the tank nodes, so 1/v(outp,outn) is the differential admittance
Iac outn outp dc 0 ac 1

Xdut outp outn band0 band1 band2 vdd 0 band_bank

.control
set num_threads=1

ac lin 1 4.87e9 4.87e9
let c = imag(1/(v(outp)-v(outn)))/(2*pi*4.87e9)
set c_off = "$&c"

alterparam code0=1
reset
ac lin 1 4.87e9 4.87e9
let c = imag(1/(v(outp)-v(outn)))/(2*pi*4.87e9)
set c_bit0 = "$&c"

alterparam code0=0
alterparam code1=1
reset
ac lin 1 4.87e9 4.87e9
let c = imag(1/(v(outp)-v(outn)))/(2*pi*4.87e9)
set c_bit1 = "$&c"

alterparam code1=0
alterparam code2=1
reset
ac lin 1 4.87e9 4.87e9
let c = imag(1/(v(outp)-v(outn)))/(2*pi*4.87e9)
set c_bit2 = "$&c"

* band 7, every bit on
alterparam code0=1
alterparam code1=1
reset
ac lin 1 4.87e9 4.87e9
let y = 1/(v(outp)-v(outn))
let c_band7_ff = imag(y)/(2*pi*4.87e9)*1e15
let loss_band7_ms = real(y)*1e3
let q_band7 = imag(y)/real(y)

let c_off_ff = $c_off*1e15
let bit0_step_ff = ($c_bit0 - $c_off)*1e15
let bit1_step_ff = ($c_bit1 - $c_off)*1e15
let bit2_step_ff = ($c_bit2 - $c_off)*1e15
let share1 = bit1_step_ff/(2*bit0_step_ff)
let share2 = bit2_step_ff/(4*bit0_step_ff)
echo "c_off_ff = $&c_off_ff"
echo "bit0_step_ff = $&bit0_step_ff"
echo "bit1_step_ff = $&bit1_step_ff"
echo "bit2_step_ff = $&bit2_step_ff"
echo "binary_share = $&share1"
echo "binary_share = $&share2"
echo "c_band7_ff = $&c_band7_ff"
echo "loss_band7_ms = $&loss_band7_ms"
echo "q_band7 = $&q_band7"
.endc

.end
