.subckt comp INP INN DP DN CLK PD BS BSB VDD VSS

* SUMMING DIVIDER
* The 18 k / 444 k ratio sets c. DN is low for y = +1, so the DAC leg subtracts c y from e at GP.
XR1 INP GP VSS sky130_fd_pr__res_high_po_0p69 l=37.1    ; 18 k, e leg
XR2 DN GP VSS sky130_fd_pr__res_high_po_0p69 l=942.4    ; 444 k, weight 0.0405 = 0.45 units
XR3 INN GN VSS sky130_fd_pr__res_high_po_0p69 l=37.1    ; 18 k, e leg
XR4 DP GN VSS sky130_fd_pr__res_high_po_0p69 l=942.4    ; 444 k, weight 0.0405 = 0.45 units

* CLOCK GATING
* PD holds the outputs of both clock gates, so a clock that keeps running in power-down moves only
* the gate inputs and draws nothing from VDD.
X1 PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
X2 CLK PDB VSS VSS VDD VDD CKN sky130_fd_sc_hd__nand2_1
X3 CKN VSS VSS VDD VDD CKSA sky130_fd_sc_hd__inv_4          ; tail and precharge gates
X4 CLK PD VSS VSS VDD VDD CKFF sky130_fd_sc_hd__nor2_1      ; rises on CLK falling, low in power-down

* STRONGARM
XM0 TAIL CKSA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16        ; fast tail
XM1 DA GP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16            ; long for offset
XM2 DB GN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16            ; long for offset
XM3 OA OB DA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                  ; regeneration gm
XM4 OB OA DB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                  ; regeneration gm
XM5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 ; regeneration gm
XM6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 ; regeneration gm
XM7 OA CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; precharge, small load
XM8 OB CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; precharge, small load
XM9 DA CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; clears memory in DA
XM10 DB CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; clears memory in DB

* SR LATCH
* The buffers give OA and OB equal loads whatever the latch holds, to avoid hysteresis.
X5 OA VSS VSS VDD VDD SA sky130_fd_sc_hd__buf_1
X6 OB VSS VSS VDD VDD SB sky130_fd_sc_hd__buf_1
X7 SA QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
X8 SB Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1

* RETIMING
X9 CKFF Q VSS VSS VDD VDD QR sky130_fd_sc_hd__dfxtp_1

* OUTPUT BUFFERS
X10 QR VSS VSS VDD VDD QRN sky130_fd_sc_hd__inv_1
X11 QRN VSS VSS VDD VDD BS sky130_fd_sc_hd__inv_2
X12 QR VSS VSS VDD VDD BSB sky130_fd_sc_hd__inv_2

.ends
