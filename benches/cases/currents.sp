Siclide whole circuit, currents drawn from the references and the input
.param vin=0.3 pd=0
.include spice/siclide.spice
.include benches/fixtures/macro.inc

vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd*pd})

* Each current is the mean over the last 10 us, signed as drawn from its source.
.control
set num_threads=1
save i(vrefp) i(vrefn) i(vinp) i(vinn) i(vdd)
tran 2n 30u 0 20n
let irefp = 0
let irefn = 0
let iinp = 0
let iinn = 0
let ivdd = 0
meas tran irefp avg i(vrefp) from=20u to=30u > /dev/null
meas tran irefn avg i(vrefn) from=20u to=30u > /dev/null
meas tran iinp avg i(vinp) from=20u to=30u > /dev/null
meas tran iinn avg i(vinn) from=20u to=30u > /dev/null
meas tran ivdd avg i(vdd) from=20u to=30u > /dev/null
let refp_ua = -1e6*irefp
let refn_ua = -1e6*irefn
let inp_ua = -1e6*iinp
let inn_ua = -1e6*iinn
let vdd_ua = -1e6*ivdd
echo "vrefp_ua = $&refp_ua"
echo "vrefn_ua = $&refn_ua"
echo "vinp_ua = $&inp_ua"
echo "vinn_ua = $&inn_ua"
echo "vdd_ua = $&vdd_ua"
.endc
.end
