VCO core gross negative conductance across the drains, code-8 tail current
.option seed=1
.param itail=2.8m

Xcore outp outn srcp srcn vtune vbias vvar0 vvar1 vvar2 0 vco_core

* drains fed through chokes
Vdd vdd 0 {vdd}
Lchokep vdd outp 1
Lchoken vdd outn 1

* source coils to the tail, tail current to ground
Lsourcep srcp coilp 7n
Rsourcep coilp tail 21.4
Lsourcen srcn coiln 7n
Rsourcen coiln tail 21.4
Itail tail 0 {itail}

* tune voltage through 1 kohm, 10 pF at the pin
Vtune tune_source 0 0.6
Rtune tune_source vtune 1k
Ctune vtune 0 10p

* The gate bias follows vdd through the bias block's RC filter, and the
* varactor biases are the bias block's operating point at tt with 20 uA.
Vbias vbias 0 {vdd}
Vvar0 vvar0 0 0.108
Vvar1 vvar1 0 0.374
Vvar2 vvar2 0 0.640

* 1 A into outp and out of outn reads the impedance
Iprobe outn outp dc 0 ac 1

.control
set num_threads=1

* tail on
ac lin 1 4.87e9 4.87e9
let conductance = 1000 * real(1 / (v(outp) - v(outn)))
set g_on = "$&conductance"

* tail off: the passive loss alone
alterparam itail=0
reset
ac lin 1 4.87e9 4.87e9
let g_off_ms = 1000 * real(1 / (v(outp) - v(outn)))
let g_on_ms = $g_on
let gross_ms = g_off_ms - g_on_ms
print g_on_ms g_off_ms gross_ms
.endc
.end
