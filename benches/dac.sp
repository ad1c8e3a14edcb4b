dac selector: switch resistance and settling

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VDRV vdrv 0 {vdd}
VRP vrp 0 {vrefp}
VRN vrn 0 {vrefn}
RRP vrp vrefp 10
RRN vrn vrefn 10
VSUM sum 0 {vcm}

* CONTROLS THROUGH KIT INVERTERS
VBS bs0 0 PWL(0 {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd})
XB1 bs0 0 0 vdrv vdrv bs1 sky130_fd_sc_hd__inv_1
XB2 bs1 0 0 vdrv vdrv bs sky130_fd_sc_hd__inv_2
XB3 bs 0 0 vdrv vdrv bsb sky130_fd_sc_hd__inv_2
VPD pd0 0 0
XP1 pd0 0 0 vdrv vdrv pd1 sky130_fd_sc_hd__inv_1
XP2 pd1 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_1

XDAC bs bsb pd vrefp vrefn d1p d1n d2p d2n d3p d3n vdda 0 dac

* LOADS
* integ1 and integ2 input resistors, the comparator's 500 k + 18 k, wire estimate
XL1P d1p sum 0 sky130_fd_pr__res_high_po_0p69 l=211.2
XL1N d1n sum 0 sky130_fd_pr__res_high_po_0p69 l=211.2
XL2P d2p sum 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
XL2N d2n sum 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
XL3P d3p g3p 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
XL3N d3n g3n 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
XL4P g3p sum 0 sky130_fd_pr__res_high_po_0p69 l=37.1
XL4N g3n sum 0 sky130_fd_pr__res_high_po_0p69 l=37.1
CW1P d1p 0 100f
CW1N d1n 0 100f
CW2P d2p 0 100f
CW2N d2n 0 100f
CW3P d3p 0 100f
CW3N d3n 0 100f

* TEST CURRENT
* 100 uA out of every output from 100 to 300 ns, across the BS falling edge at 200 ns
IT1P d1p 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)
IT1N d1n 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)
IT2P d2p 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)
IT2N d2n 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)
IT3P d3p 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)
IT3N d3n 0 PWL(0 0 100n 0 101n 100u 300n 100u 301n 0)

.option reltol=1e-5

.control
save v(vrefp) v(vrefn) v(bs) v(vdda) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
tran 20p 500n
let failed = 0
meas tran vsup find v(vdda) at=50n > /dev/null
let half = vsup/2

* SWITCH RESISTANCE
* Drop from the reference pin with and without the test current, BS high then low. Every
* switch prints its own ron_ohm, and every printed value is judged.
foreach out d1p d2p d3p d1n d2n d3n
  if ( $out eq d1p or $out eq d2p or $out eq d3p )
    set high = vrefp
    set low = vrefn
  else
    set high = vrefn
    set low = vrefp
  end
  meas tran v1off find v($out) at=95n > /dev/null
  meas tran r1off find v($high) at=95n > /dev/null
  meas tran v1on find v($out) at=195n > /dev/null
  meas tran r1on find v($high) at=195n > /dev/null
  meas tran v0on find v($out) at=295n > /dev/null
  meas tran r0on find v($low) at=295n > /dev/null
  meas tran v0off find v($out) at=395n > /dev/null
  meas tran r0off find v($low) at=395n > /dev/null
  if ( abs(r1off - v1off) gt 10m or abs(r0off - v0off) gt 10m )
    echo "$out: wrong reference selected"
    let failed = 1
  end
  let rhigh = ((r1on - v1on) - (r1off - v1off))/100u
  let rlow = ((r0on - v0on) - (r0off - v0off))/100u
  if ( rhigh le 0 or rlow le 0 )
    echo "$out: resistance not positive"
    let failed = 1
  end
  echo "ron_ohm = $&rhigh"
  echo "ron_ohm = $&rlow"
end

* SETTLING TO 1 MV AFTER EACH BS EDGE
let tfall = -1
let trise = -1
meas tran tfall when v(bs)=$&half fall=1 > /dev/null
meas tran trise when v(bs)=$&half rise=1 from=300n > /dev/null
if ( tfall lt 0 or trise lt 0 )
  echo "BS edge not found"
  let failed = 1
end
foreach out d1p d2p d3p d1n d2n d3n
  meas tran vfall find v($out) at=295n > /dev/null
  meas tran vrise find v($out) at=495n > /dev/null
  let errfall = abs(v($out) - vfall)
  let errrise = abs(v($out) - vrise)
  let sfall = -1
  let srise = -1
  meas tran sfall when errfall=1m cross=last from=$&tfall to=295n > /dev/null
  meas tran srise when errrise=1m cross=last from=$&trise to=495n > /dev/null
  if ( sfall lt 0 or srise lt 0 )
    echo "$out: no settling crossing"
    let failed = 1
  end
  let t_settle_ns = (sfall - tfall)*1e9
  echo "t_settle_ns = $&t_settle_ns"
  let t_settle_ns = (srise - trise)*1e9
  echo "t_settle_ns = $&t_settle_ns"
end

* A failed check adds a value that fails the row.
if ( failed gt 0 )
  echo "ron_ohm = 1e6"
  echo "t_settle_ns = 1e9"
end
.endc

.end
