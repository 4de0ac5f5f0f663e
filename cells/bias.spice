* bias: every bias current of the kulora channel, copied from the bench's IREF (kulora).
*
* IREF (10 uA) flows into a cascoded NMOS diode (4 x W5/L4 under a W10/L0.5 cascode; the diode
* is closed from the cascode's drain, so the pin sits at GN, about 0.6 V). Outputs are copies of
* that NMOS unit (W5/L4 = 2.5 uA each); IB_DAC is four units under a cascode of the same density
* as the reference's, so both units see the same Vds (the 1:1 copy within 2 %). VCN, the NMOS
* cascode gate, is a narrow NMOS diode fed 2 uA from the PMOS mirror; the PMOS mirror's own feed
* is an uncascoded NMOS copy, so no state with VCN at VSS can hold (no self-biased loop).
*
* Ports (in order):
*   IREF    in   1.8 V  10 uA from the bench (with its 10 MOhm); pin at about 0.6 V
*   IB_DAC  out  1.8 V  sinks 10 uA from the DAC's IB; compliance down to about 0.3 V
*   IB_CMP  out  1.8 V  sinks 5 uA from the comparator's IB (0.6..1.5 V); may sit in triode at 0 A
*   IS_SPL  out  1.8 V  sources 1 uA into the splitter's IS (0.3..0.9 V)
*   IB_CP   out  1.8 V  sources 2 uA into the copier's IBC (0.6..1.4 V)
*   IB_HB   out  5 V    sinks 15 uA from the H-bridge's IBH (VDDH-2.5 .. VDDH-1.0 V), 5 V cascode
*   VDD, VDDH, VSS supply (VDDH carries only IB_HB; this block draws nothing else from it)
*
* Budget lines (architecture, "Budgets", overhead power "1.8 V bias 40 uW"): from VDD besides
* the branch currents, 4 uA (PMOS diode 2 uA + VCN branch 2 uA); IB_DAC within 2 % of IREF at
* every corner; other outputs within 25 %.

.subckt bias IREF IB_DAC IB_CMP IS_SPL IB_CP IB_HB VDD VDDH VSS

* ---- reference: cascoded NMOS diode, closed at the top (IREF = GN) ----
XMRC IREF VCN NR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode: weak inversion, Vdsat < 0.1 V
XMR0 NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit (2.5 uA): W5/L4, 20 um2 for about 0.5 % mismatch; separate draws
XMR1 NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit (2.5 uA): W5/L4, 20 um2 for about 0.5 % mismatch; separate draws
XMR2 NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit (2.5 uA): W5/L4, 20 um2 for about 0.5 % mismatch; separate draws
XMR3 NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit (2.5 uA): W5/L4, 20 um2 for about 0.5 % mismatch; separate draws

* ---- IB_DAC: 10 uA, four units under a cascode of the reference's density ----
XMOC IB_DAC VCN NO VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XMRC: Vds(units) equal on both sides
XMO0 NO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, matched to XMR*
XMO1 NO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, matched to XMR*
XMO2 NO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, matched to XMR*
XMO3 NO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, matched to XMR*

* ---- IB_CMP: 5 uA, two units, cascoded (in triode at 0 A while the comparator is off: gates only) ----
XMCC IB_CMP VCN NCM VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XMRC for the half current
XMC0 NCM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMC1 NCM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit

* ---- IB_HB: 15 uA, six units under a 5 V cascode whose gate is VDD ----
XMH0 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMH1 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMH2 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMH3 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMH4 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMH5 NH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
XMHC IB_HB VDD NH VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 V cascode: gate at VDD keeps NH near VDD-Vgs (< 1.5 V), the pin takes up to 4.5 V

* ---- PMOS mirror: 2 uA feed, outputs IS_SPL, IB_CP and the VCN branch ----
XMF GP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA feed, uncascoded so that VCN cannot lock at VSS
XPD GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS diode, weak inversion (Vdsat ~0.1 V) for IB_CP's headroom
XPS IS_SPL GP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA: half of XPD
XPC IB_CP GP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA: keeps saturation with the pin at 1.4 V on a 1.62 V supply
XPV VCN GP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA into the VCN diode
XNV VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode: VCN = Vgs(cascode) + about 0.2 V

.ends bias
