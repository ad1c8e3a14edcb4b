Siclide power-down current with the clock running, 0.9 FS input of each polarity
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param vin=0.9

* +0.9 FS until 16 us, then -0.9 FS, all in power-down
vinp INPS 0 pwl(0 {vcm + vin/2} 16u {vcm + vin/2} 16.01u {vcm - vin/2})
vinn INNS 0 pwl(0 {vcm - vin/2} 16u {vcm - vin/2} 16.01u {vcm + vin/2})
* Converting from 0.3 us, powered down from 6 us
vpd PDS 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 6u 0 6.001u {vdd})

.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) i(vinp) i(vinn)
tran 2n 26u 0 20n

* meas prints its own result lines, so they go to /dev/null.
meas tran idd_pos avg i(vdd) from=10u to=16u > /dev/null
meas tran irefp_pos avg i(vrefp) from=10u to=16u > /dev/null
meas tran irefn_pos avg i(vrefn) from=10u to=16u > /dev/null
meas tran iinp_pos avg i(vinp) from=10u to=16u > /dev/null
meas tran iinn_pos avg i(vinn) from=10u to=16u > /dev/null
meas tran idd_neg avg i(vdd) from=20u to=26u > /dev/null
meas tran irefp_neg avg i(vrefp) from=20u to=26u > /dev/null
meas tran irefn_neg avg i(vrefn) from=20u to=26u > /dev/null
meas tran iinp_neg avg i(vinp) from=20u to=26u > /dev/null
meas tran iinn_neg avg i(vinn) from=20u to=26u > /dev/null

* Each polarity prints its own i_pd_ua, and every printed value is judged.
let i_pd_ua = 1e6 * (abs(idd_pos) + abs(irefp_pos) + abs(irefn_pos))
let i_in_pos_ua = 1e6 * max(abs(iinp_pos), abs(iinn_pos))
echo "i_pd_ua = $&i_pd_ua"
echo "i_in_pos_ua = $&i_in_pos_ua"
let i_pd_ua = 1e6 * (abs(idd_neg) + abs(irefp_neg) + abs(irefn_neg))
let i_in_neg_ua = 1e6 * max(abs(iinp_neg), abs(iinn_neg))
echo "i_pd_ua = $&i_pd_ua"
echo "i_in_neg_ua = $&i_in_neg_ua"
.endc
.end
