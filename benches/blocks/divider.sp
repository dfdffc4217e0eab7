divider: vcm accuracy, keeper current, precharge strength and power-down
Vdd vdd 0 {vdd}
Ven div_en 0 {vdd}
Vpre pre 0 0
Itest 0 vcm DC 0
XD div_en pre vcm vdd 0 divider

* six 34 pF history nodes, empty at the start of the precharge
Chist load 0 204p ic=0
Sload vcm load pre 0 conn
.model conn sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1

* keeper alone
op
let vddv = v(vdd)
set vdd_now = $&vddv
let vcm_err_pct = (v(vcm)/($vdd_now/3)-1)*100
let keeper_ua = -i(vdd)*1e6
echo "vcm_err_pct = $&vcm_err_pct"
echo "keeper_ua = $&keeper_ua"

* precharge leg alone, Thevenin from a 10 uA step
alter ven dc = 0
alter vpre dc = $vdd_now
op
let vcm_pre = v(vcm)
set vcm_pre_now = $&vcm_pre
let vcm_pre_err_pct = (vcm_pre/($vdd_now/3)-1)*100
echo "vcm_pre_err_pct = $&vcm_pre_err_pct"
alter itest dc = 10u
op
let pre_ohm = (v(vcm)-$vcm_pre_now)/10u
echo "pre_ohm = $&pre_ohm"
alter itest dc = 0

* both legs off
alter vpre dc = 0
op
let off_na = -i(vdd)*1e9
echo "off_na = $&off_na"

* precharge of the history load from 0 V, both legs on
alter ven dc = $vdd_now
alter vpre dc = $vdd_now
tran 1n 0.25u uic
let pre_err_pct = (v(vcm)[length(v(vcm))-1]/($vdd_now/3)-1)*100
echo "pre_err_pct = $&pre_err_pct"

* run statistics, read by muniir.cputime
rusage all
.endc
.end
