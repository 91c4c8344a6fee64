model block: sampling capacitance of each path and side
* The sampler sits in hold with every terminal on a source. A 1 V AC source on one top plate
* drives a current through the meter on its input plate, and only Cs couples the two.
.include $header
.include $netlist

* SUPPLY AND HOLD PHASES
Vdd vdd 0 {vdd}
Vpa pa 0 0
Vpab pab 0 {vdd}
Vpb pb 0 0
Vpbb pbb 0 {vdd}
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}

* INPUT PLATE METERS
Viap iap 0 {vcm}
Vian ian 0 {vcm}
Vibp ibp 0 {vcm}
Vibn ibn 0 {vcm}

* TOP PLATES
* The plates sit at VCMI, which the control block copies from the bias block's operating point.
Vtap tap 0 dc 0 ac 1
Vtan tan 0 dc 0 ac 0
Vtbp tbp 0 dc 0 ac 0
Vtbn tbn 0 dc 0 ac 0

XSMP inp inn iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias

.control
set num_threads=1
op
let top_plate_v = v(vcmi)
echo "top_plate_v = $$&top_plate_v"
alter @vtap[dc] = top_plate_v
alter @vtan[dc] = top_plate_v
alter @vtbp[dc] = top_plate_v
alter @vtbn[dc] = top_plate_v
ac lin 1 1meg 1meg
let capacitance_ap_pf = abs(imag(i(viap)))/(2*pi*1e6)*1e12
print capacitance_ap_pf
alter @vtap[acmag] = 0
alter @vtan[acmag] = 1
ac lin 1 1meg 1meg
let capacitance_an_pf = abs(imag(i(vian)))/(2*pi*1e6)*1e12
print capacitance_an_pf
alter @vtan[acmag] = 0
alter @vtbp[acmag] = 1
ac lin 1 1meg 1meg
let capacitance_bp_pf = abs(imag(i(vibp)))/(2*pi*1e6)*1e12
print capacitance_bp_pf
alter @vtbp[acmag] = 0
alter @vtbn[acmag] = 1
ac lin 1 1meg 1meg
let capacitance_bn_pf = abs(imag(i(vibn)))/(2*pi*1e6)*1e12
print capacitance_bn_pf
.endc
.end
