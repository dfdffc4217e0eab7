mode_gate: settling of a switched history part through its mode gate, on the drawn kernel
.include ../../spice/kernel.spice

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vcm cm 0 {vdd/3}
Vn ch3n 0 {vdd/3}

* ch3p stepped by 40 mV around vcm, then around vcm + 0.1 V, the top of the
* history nodes' swing, where the nfet's overdrive is least
Vstep ch3p 0 pwl(0 {vdd/3-0.02} 1n {vdd/3-0.02} 1.001n {vdd/3+0.02}
+ 11n {vdd/3+0.02} 11.001n {vdd/3+0.08} 21n {vdd/3+0.08} 21.001n {vdd/3+0.12})

* every switch open but the mode gates; the rotating and other history nodes float
Xker cm cm ch3p ch3n off on off on off on off on off on off on off on off on off on off on
+ off on off on on off cm vdd 0 kernel

.ic v(xker.ch3p_sw)={vdd/3-0.02}

.control
set num_threads=1
tran 5p 31n
meas tran vsup find v(vdd) at=0.5n
let low_mid = vsup/3 - 0.02 + 0.04*0.632
let high_mid = vsup/3 + 0.08 + 0.04*0.632
meas tran t_vcm when v(xker.ch3p_sw)=$&low_mid rise=1
meas tran t_high when v(xker.ch3p_sw)=$&high_mid cross=last
let tau_vcm_ns = (t_vcm - 1.0005n) * 1e9
let tau_high_ns = (t_high - 21.0005n) * 1e9
let tau_ns = tau_vcm_ns
if tau_high_ns > tau_ns
  let tau_ns = tau_high_ns
end
echo "tau_vcm_ns = $&tau_vcm_ns"
echo "tau_high_ns = $&tau_high_ns"
echo "tau_ns = $&tau_ns"
rusage all
.endc
.end
