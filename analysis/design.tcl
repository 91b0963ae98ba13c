# analysis/design.tcl -- the design plan the hand analysis evaluates.
#
# Device choices and sizes (W, L in um). The hand analysis (analysis/hand.tcl) reads this plan,
# extracts device data for it with ngspice (analysis/devices.tcl) and derives from it the keeper
# widths, lambda, the delay element, the timing budget, energy, leakage and area. The netlists in
# netlist/ carry the sizes that result; tests compare the two.
#
# Naming: model {W L} per device role. Models are sky130_fd_pr__<model>.
#
# Leakage rule (from the hand analysis, section "Device data"): at ff/110 C/1.98 V a minimum
# pfet_01v8 leaks ~9 nA and a 1 um one ~130 nA, against 0.08 nA and 0.4 nA for pfet_01v8_hvt.
# So every pfet that is OFF in the standby state is a pfet_01v8_hvt; pfet_01v8 is kept only where
# the device is ON in standby (the LBL and GBL precharge devices, clock parked low).

namespace eval plan {
  # ---- organisation
  variable words 32 bits 8 rports 2 wports 1 lbl_cells 16

  # ---- bitcell (11 devices: latch 2N+2P, write pass N on the Q side, write stack 2N on the QB
  #      side, two read ports: select N over LVT data pull-down)
  variable cell_pd    {nfet_01v8     0.42 0.15}
  variable cell_pu    {pfet_01v8_hvt 0.42 0.15}
  variable cell_wpass {nfet_01v8     0.63 0.15}
  variable cell_wstk  {nfet_01v8     0.42 0.15}
  variable rsel       {nfet_01v8     0.64 0.15}
  variable rdata      {nfet_01v8_lvt 0.64 0.15}
  # the planned bitcell footprint (cell_w x cell_h) comes from the stick diagram in the hand analysis.
  # Wire plan: the three vertical bitlines of a cell (LBL0, WBL, LBL1, met1) are spread evenly over the
  # cell width; clock nets are routed at double spacing; everything else at minimum spacing.
  variable bitlines_per_cell 3
  variable clock_space 0.28
  # each LBL half has its own delay element; its delayed clock CKD crosses the periphery strip once (the
  # keeper NANDs of that half's LBLs; layout/periph.tcl, pgeom(colstrip,CKD0A,all))
  variable ckd_lines 1
  # a drain shared by two neighbouring read stacks (mirrored rows): diffusion length per side, um
  variable drain_len 0.29

  # ---- local bitline
  variable pre_lbl    {pfet_01v8     0.52 0.15}
  # keepers: one channel length for PK0, PK1, PK2 (W(PK0) = W(PK1) + W(PK2)); the hand analysis
  # picks the length among these options (section 4)
  variable keeper_l_options {0.15 0.25 0.35 0.5 0.55 0.75 1.0 1.5}
  variable keeper_model pfet_01v8_hvt
  # keeper NAND (LBL, delayed clock) -> PK2 gate
  variable knand_n    {nfet_01v8     0.42 0.15}
  variable knand_p    {pfet_01v8_hvt 0.42 0.15}
  # two-way NAND merge (LBL0, LBL1) -> drives the GBL pull-down and the keeper gates
  variable nand_n     {nfet_01v8     0.84 0.15}
  variable nand_p     {pfet_01v8_hvt 1.26 0.15}

  # ---- global bitline and its hold latch (precharged by a pulse at the start of the evaluation, holds the
  #      data through the precharge phase: no output latch)
  variable gbl_pd     {nfet_01v8     0.84 0.15}
  variable gbl_foot   {nfet_01v8     0.84 0.15}
  #      the precharge pfet is off in standby (the pulse is off): hvt
  variable pre_gbl    {pfet_01v8_hvt 0.84 0.15}
  variable gbl_keep   {pfet_01v8_hvt 0.42 0.55}
  variable gbl_keepn  {nfet_01v8     0.42 0.15}
  variable inv_n      {nfet_01v8     0.42 0.15}
  variable inv_p      {pfet_01v8_hvt 0.84 0.15}
  # output driver per read port and bit (x2 of the first cut: the extracted DOUT bar is ~14 fF)
  variable out_n      {nfet_01v8     0.84 0.15}
  variable out_p      {pfet_01v8_hvt 1.68 0.15}
  # output load at the macro pin, fF (one sky130 flop input plus a short wire)
  variable c_out_pin  5.0

  # ---- clock buffer per read port: RCLK pin -> two inverters -> internal clock CK. CK drives only the
  #      port's four clock-gated PA lines and its GBL pulse gate, in the driver column (porting note 3g:
  #      the first design's CK reached every row driver, precharge device and latch, ~230 fF after layout)
  variable ckb1_n     {nfet_01v8     0.42 0.15}
  variable ckb1_p     {pfet_01v8_hvt 0.84 0.15}
  variable ckb2_n     {nfet_01v8     1.26 0.15}
  variable ckb2_p     {pfet_01v8_hvt 2.52 0.15}
  # ---- clock-gated PA line (pagate): PAC = PA & CK, NAND2 + inverter; drives 8 row drivers and the half clock
  variable pag_n      {nfet_01v8     0.84 0.15}
  variable pag_p      {pfet_01v8_hvt 0.84 0.15}
  variable pag_inv_n  {nfet_01v8     1.26 0.15}
  variable pag_inv_p  {pfet_01v8_hvt 2.52 0.15}
  # ---- precharge clock of an LBL half (halfclk): PCK = PACa | PACb, NOR2 + inverter; drives the half's 8
  #      LBL precharge pfets and its delay element
  variable hc_nor_n   {nfet_01v8     0.42 0.15}
  #      the falling edge (series pfets, inverter nfet) sized for a quick reset of the precharge and keeper clocks
  variable hc_nor_p   {pfet_01v8_hvt 1.68 0.15}
  variable hc_inv_n   {nfet_01v8     1.26 0.15}
  variable hc_inv_p   {pfet_01v8_hvt 1.68 0.15}
  # ---- GBL precharge pulse (gblpre): PREN = NAND3(CK, PCKN_A, PCKN_B), drives 8 GBL precharge pfets and feet
  variable gp_n       {nfet_01v8     1.68 0.15}
  variable gp_p       {pfet_01v8_hvt 1.68 0.15}
  variable gp_ckp     {pfet_01v8     0.84 0.15}

  # ---- write driver per column: WD -> inverter pair -> WBL (32 cells)
  variable wdrv_n     {nfet_01v8     0.84 0.15}
  variable wdrv_p     {pfet_01v8_hvt 2.52 0.15}

  # ---- delay element: an inverter chain (even stage count, in phase with the clock); standard pfet
  #      at L = 0.25: it tracks the LBL path (the hvt pfet's ss corner is not slower than its tt one)
  #      and leaks ~170 pA per device at FF
  variable dly_n      {nfet_01v8     0.42 0.25}
  variable dly_p      {pfet_01v8     0.42 0.25}
  #      the chain's last stage is the driver of the delayed clock CKD: it loads the 8 keeper-NAND inputs of
  #      its LBL half and the CKD line across the strip (a minimum L = 0.25 inverter took ~0.6 ns for twice
  #      that load at SS); L = 0.18 leaks 7 nA/um at FF, 110 C (a pfet of L 0.15: 127); the stage count is
  #      the hand analysis' (section 5)
  variable dly_drv_n  {nfet_01v8     0.84 0.18}
  variable dly_drv_p  {pfet_01v8     1.68 0.18}

  # ---- row (read-select) driver: NAND3(PA, PB, CK) + inverter, drives 8 cells of a row; a read port's CK
  #      input is its group's PAC line (PA is then redundant; the write port's is the write clock). The clock
  #      input (at the bottom of the stack) is the narrow one: it loads the PAC line 8 times
  variable row_nand_n {nfet_01v8     1.26 0.15}
  variable row_pac_n  {nfet_01v8     0.63 0.15}
  variable row_nand_p {pfet_01v8_hvt 0.42 0.15}
  variable row_inv_n  {nfet_01v8     0.84 0.15}
  variable row_inv_p  {pfet_01v8_hvt 2.52 0.15}

  # ---- noise target for the keeper sizing: the spec's UGNM limit plus a guard band for mismatch
  #      and post-layout coupling (the guard band is a design choice, the limit stays in spec/)
  variable ugnm_guard 0.05
  # starting points from the paper, to be re-derived
  variable lambda_paper 0.3333
  variable tk_ratio_paper 1.25
}

# the sizes as built (netlist/): the benches refined the first cut of this plan; tests/t_plan.tcl
# compares this plan with the netlists device by device.
# candidate devices whose leakage and drive the hand analysis compares (minimum width)
namespace eval plan {
  variable candidates {
    c_p15  {pfet_01v8     0.42 0.15}
    c_p18  {pfet_01v8     0.42 0.18}
    c_p25  {pfet_01v8     0.42 0.25}
    c_ph15 {pfet_01v8_hvt 0.42 0.15}
    c_n15  {nfet_01v8     0.42 0.15}
    c_nl15 {nfet_01v8_lvt 0.42 0.15}
    c_n1   {nfet_01v8     1.00 0.15}
    c_p1   {pfet_01v8     1.00 0.15}
    c_ph1  {pfet_01v8_hvt 1.00 0.15}
    c_k015 {pfet_01v8_hvt 0.42 0.15}
    c_k025 {pfet_01v8_hvt 0.42 0.25}
    c_k035 {pfet_01v8_hvt 0.42 0.35}
    c_k050 {pfet_01v8_hvt 0.42 0.5}
    c_k055 {pfet_01v8_hvt 0.42 0.55}
    c_k075 {pfet_01v8_hvt 0.42 0.75}
    c_k100 {pfet_01v8_hvt 0.42 1.0}
    c_k150 {pfet_01v8_hvt 0.42 1.5}
  }
  # the candidate tag of the minimum keeper (W 0.42) at each keeper length option: the hand analysis checks
  # that the model at the drawn size is consistent across corners (section 4)
  variable keeper_l_tags {0.15 c_k015 0.25 c_k025 0.35 c_k035 0.5 c_k050 0.55 c_k055 0.75 c_k075 1.0 c_k100 1.5 c_k150}
}
