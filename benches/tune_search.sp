Tuning search: tune cell, bias and sequencer after a power-down release
.include spice/siclide.spice
.include benches/fixtures/drive.inc
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* BIAS WITH ITS OTHER OUTPUTS IN DIODES
xbias PD IB1 IB2 IBC IBT VDD 0 bias
XMD1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 IBC IBC 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TUNE CELL AND SEQUENCER
xtune VREFP VREFN CLK CHG CMP TR0 TR1 TR2 TR3 TPD IBT VDD 0 tune
* BS is held low: the modulator is not in this bench, so RST1 falls at its latest edge.
xseq CLK PD CMP 0 RST RST1 DV CHG TPD TR0 TR1 TR2 TR3 TU0 TU1 TU2 TU3 VDD 0 sequencer
ctu0 TU0 0 20f
ctu1 TU1 0 20f
ctu2 TU2 0 20f
ctu3 TU3 0 20f

.control
set num_threads=1
save v(TU0) v(TU1) v(TU2) v(TU3) v(RST) v(VDD)
option klu
tran 2n 4.5u 0 20n

* CODE AFTER RESET
* RST falls one cycle after the code is copied, at about 4 us. A run in which it never falls
* prints no code.
let half = v(VDD)[0] / 2
let last = length(v(RST)) - 1
let rst_end = v(RST)[last]
if rst_end lt half
  let code = (v(TU0)[last] gt half) + 2 * (v(TU1)[last] gt half) + 4 * (v(TU2)[last] gt half) + 8 * (v(TU3)[last] gt half)
  echo "code = $&code"
end
echo "rst_end_v = $&rst_end"
.endc
.end
