transmission gate on-resistance against input voltage
* run at ss, 1.08 V, 0 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0
.param vdd=1.08
.param nmos_w=13.32 pmos_w=24.045 length=0.13 drop=1m

vvdd vdd 0 {vdd}

* the level runs from 0 to 1 and sets the input at level * vdd; the gate sees a drop centred on it
vlevel level 0 dc 0
einput input 0 level 0 {vdd}
vhigh high input dc {drop/2}
vlow input low dc {drop/2}

xnmos high vdd low 0 sg13_lv_nmos w={nmos_w*1e-6} l={length*1e-6}
xpmos high 0 low vdd sg13_lv_pmos w={pmos_w*1e-6} l={length*1e-6}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc vlevel 0 1 0.0025
let vin = v(input)
let ohms = (v(high) - v(low)) / -i(vhigh)
wrdata tg_sweep.txt vin ohms
.endc
.end
