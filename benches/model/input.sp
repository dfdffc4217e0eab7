model input: capacitance of the kernel's input nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/3}
Voff off 0 0
Von on 0 {vdd}
Xker vinp vinn ch3p ch3n off on off on off on off on off on off on off on off on off on off on off on off on off on cm vdd 0 kernel
Vc_vinp vinp cm dc 0 ac 0
Vc_vinn vinn cm dc 0 ac 0
Vc_ra0 xker.ra0 cm dc 0
Vc_rb0 xker.rb0 cm dc 0
Vc_ra1 xker.ra1 cm dc 0
Vc_rb1 xker.rb1 cm dc 0
Vc_ra2 xker.ra2 cm dc 0
Vc_rb2 xker.rb2 cm dc 0
Vc_ra3 xker.ra3 cm dc 0
Vc_rb3 xker.rb3 cm dc 0
Vc_ra4 xker.ra4 cm dc 0
Vc_rb4 xker.rb4 cm dc 0
Vc_ch1p xker.ch1p cm dc 0
Vc_ch1n xker.ch1n cm dc 0
Vc_ch2p xker.ch2p cm dc 0
Vc_ch2n xker.ch2n cm dc 0
Vc_ch3p ch3p cm dc 0
Vc_ch3n ch3n cm dc 0

.control
set num_threads=1
option klu
alter Vc_vinp acmag=1
ac lin 1 1e+06 1e+06
let c_vinp = imag(-i(Vc_vinp))/(2*pi*1e+06)
echo "c_vinp = $&c_vinp"
alter Vc_vinp acmag=0
alter Vc_vinn acmag=1
ac lin 1 1e+06 1e+06
let c_vinn = imag(-i(Vc_vinn))/(2*pi*1e+06)
echo "c_vinn = $&c_vinn"
alter Vc_vinn acmag=0
rusage all
.endc
.end
