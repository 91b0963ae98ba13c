* Drivers of the macro. Every pfet that is off in standby is pfet_01v8_hvt.

* clock buffer per port: pin -> two inverters -> internal clock CK (in phase with the pin). CK drives
* only the port's four clock-gated PA lines (pagate) and its GBL precharge-pulse gate (gblpre), all in
* the driver column; CKN is internal.
.subckt ckbuf A CK CKN VPWR VGND
XP1 CKN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 CKN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CK CKN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XN2 CK CKN VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends ckbuf

* GBL precharge pulse of a read port: PREN = NAND3(CK, PCKNA, PCKNB) is low from the rising CK edge until
* the accessed LBL half's PAC line has risen (its halfclk's PCKN falls one gate later), and high
* otherwise: through the precharge phase the eight GBLs hold the read data. The pulse ends at PAC + 2 gates,
* with the read select (PAC + 2 gates): the NAND-merge output M rises only after the selected LBL has
* fallen, so the pulse is over before any GBL can be pulled low. The NAND3 drives the PREN line across the
* strip (8 GBL precharge pfets and 8 GBL feet). The CK pfet is on in standby (standard Vt); the PCKN
* pfets are off in standby (hvt).
.subckt gblpre CK PCKNA PCKNB PREN VPWR VGND
XP1 PREN CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 PREN PCKNA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XP3 PREN PCKNB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XN1 PREN CK N1 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XN2 N1 PCKNA N2 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XN3 N2 PCKNB VGND VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
.ends gblpre

* clock-gated predecode line: PAC = PA & CK (NAND2 + inverter), one per PA line and port. The port
* clock reaches the rows only through these four gates: one PAC line toggles per access, and it clocks
* the 8 row drivers of its PA group and the precharge clock of its LBL half (halfclk).
* CK at the bottom of the stack: in the three gates whose PA is low the internal node stays at VGND.
.subckt pagate PA CK PAC VPWR VGND
XP1 PACN PA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP2 PACN CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 PACN PA N1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN2 N1 CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XIP PAC PACN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XIN PAC PACN VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends pagate

* row driver: final decode, RS = PA & PB & CK (NAND3 + inverter), drives the 8 cells of a row. For a read
* port CK is the clock-gated PA line of the row's group (PAC = PA & the port clock, pagate), so the PA
* input is redundant there (the cell is the write port's, whose CK is the write clock); the clock edge
* is at the bottom of the stack.
.subckt rowdrv PA PB CK RS VPWR VGND
XP1 RSN PA VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 RSN PB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 RSN CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 RSN PA N1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 N1 PB N2 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN3 N2 CK VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XIP RS RSN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XIN RS RSN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends rowdrv

* precharge clock of one LBL half: PCK = PACa | PACb (NOR2 + inverter), the two PA groups of the half.
* Only the half that holds the word is clocked: its LBL precharge devices and its delay element; the
* other half keeps its precharge on and its keeper NANDs quiet. The NOR output PCKN (high while the half
* is not clocked) also ends the port's GBL precharge pulse (gblpre). The falling PCK (the NOR's series
* pfets, the inverter's nfet) is sized for a quick reset: it starts the LBL precharge and the release of
* the keeper clock, which must be down before the next evaluation (0.3 ns from the PAC line at ss/-40 C).
.subckt halfclk A B PCK PCKN VPWR VGND
XP1 PN A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XP2 PCKN B PN VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XN1 PCKN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 PCKN B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP PCK PCKN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
XIN PCK PCKN VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends halfclk

* write driver per column: WD -> two inverters -> WBL (WBL follows WD; WD is low when not writing)
.subckt wdrv WD WBL VPWR VGND
XP1 WDN WD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 WDN WD VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 WBL WDN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
XN2 WBL WDN VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends wdrv

* delay element of one LBL half: 4 inverters, in phase with the half's precharge clock PCK; CKD -> the 8
* keeper NANDs of the half. Three L = 0.25 stages (standard pfet: they track the LBL path over the corners,
* the hvt pfet does not) and the CKD driver (L = 0.18: 7 nA/um off at FF, 110 C), sized for the CKD load.
* Stage count from the hand analysis (reports/hand_analysis.md section 5: the smallest even count with
* T_keeper >= 1.25 T_MAX at SS, both from the clocked PA line); measured ratio: bench/read.tcl tk_ratio.
.subckt dly A Y VPWR VGND
XP1 D1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN1 D1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 D2 D1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN2 D2 D1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 D3 D2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN3 D3 D2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 Y D3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.18
XN4 Y D3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
.ends dly
