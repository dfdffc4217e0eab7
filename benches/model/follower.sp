model follower: gain, pole, capacitance and noise of a follower on its mirror
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref 0 {vdd}
Ven bias_en 0 {vdd}

* 10 uA reference, sunk by an NMOS mirror, as in benches/blocks/follower.sp
Iref vref rg 10u
XR1 rg rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 ibias rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB ibias bias_en vbp vdd 0 bias_mirror

* two halves on the one mirror, each with an ADC sampler tracking
Vina ina 0 DC {vdd/3} AC 1
Vinb inb 0 DC {vdd/3} AC 0
Xfa ina outa vbp vdd 0 follower
Xfb inb outb vbp vdd 0 follower
Vtrk track 0 {vdd}
Xadca outa track holda vdrv 0 adc_sampler
Xadcb outb track holdb vdrv 0 adc_sampler
Iinj 0 outa DC 0 AC 0

* a third sampler switch, stepped about the follower's output
Vadca adca 0 DC 1
Vadcb adcb 0 DC 1
Xadcr adca track adcb vdrv 0 adc_sampler

.control
set num_threads=1
* Each op makes a new plot, so values are echoed at once and the output's
* level is carried in a variable.
op
let vout = v(outa)
echo "vout_cm = $&vout"
set vout = $&vout
alter Vadca dc = $vout + 0.0025
alter Vadcb dc = $vout - 0.0025
op
let adc_r_up = 0.005/(-i(Vadca))
echo "adc_r_up = $&adc_r_up"
alter Vadca dc = $vout - 0.0025
alter Vadcb dc = $vout + 0.0025
op
let adc_r_down = -0.005/(-i(Vadca))
echo "adc_r_down = $&adc_r_down"

ac lin 1 1e+06 1e+06
let cin = imag(-i(Vina))/(2*pi*1e+06)
echo "cin = $&cin"
alter Vina acmag=0
alter Iinj acmag=1
ac lin 1 1e+06 1e+06
let cload = imag(1/v(outa))/(2*pi*1e+06)
echo "cload = $&cload"
alter Iinj acmag=0
alter Vina acmag=1

ac dec 20 1000 1e+08
let h_re = real(v(outa)/v(ina))
let h_im = imag(v(outa)/v(ina))
set wr_singlescale
set wr_vecnames
wrdata follower_ac.dat h_re h_im

* The mirror's noise is common to both halves and drops out of the difference,
* as it does in the macro, so the difference is taken and halved in power.
noise v(outa,outb) Vina lin 300 10000 3e+06 1
print all
setplot previous
wrdata follower_noise.dat inoise_spectrum
rusage all
.endc
.end
