* sar_comparator
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS

* clock buffer
* CLKB drives the tail and the node resets, CLKI the latch resets. Both stages
* are minimum length with the PMOS twice the NMOS for even edges.
XMCP1 CLKB CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN1 CLKB CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP2 CLKI CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN2 CLKI CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preamp tail switch
* XMTS turns the source on for evaluation. It is wide so that it drops only
* about 10 mV, because at 0.5 V, 1.08 V and -40 C the pair leaves the switch
* and the source about 55 mV.
XMTS HEAD CLKB VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail current source
* Ten copies of the bias diode, a 1:10 mirror with W/L = 60 in all. It keeps
* 90 % of its current down to about 0.15 V across it, and at 0.5 um length
* the current moves by 8 % at most from 0.5 to -0.05 V common mode at tt.
XMT1 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT2 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT3 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT4 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT5 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT6 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT7 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT8 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT9 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT10 TAIL VBP HEAD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail keeper
* Without it HEAD and TAIL float in reset and creep down through the pair for
* as long as the reset lasts, so the first decision after a long reset saw
* another start and moved by more than 0.1 mV. XMK passes a few tenths of a uA
* through the source and the pair, which pins both nodes to the common mode.
XMK HEAD VBP VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail bias
XMB VBP VBP VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one source copy
* 264 um of 0.5 um rppd in eight strips sets about 5 uA at tt
XRB1 VBP RB1 VSS rppd w=0.5u l=33u
XRB2 RB1 RB2 VSS rppd w=0.5u l=33u
XRB3 RB2 RB3 VSS rppd w=0.5u l=33u
XRB4 RB3 RB4 VSS rppd w=0.5u l=33u
XRB5 RB4 RB5 VSS rppd w=0.5u l=33u
XRB6 RB5 RB6 VSS rppd w=0.5u l=33u
XRB7 RB6 RB7 VSS rppd w=0.5u l=33u
XRB8 RB7 VSS VSS rppd w=0.5u l=33u

* VBP reservoir
* Thin-oxide PMOS in inversion against VDD, about 10 fF/um2 at the diode's
* gate-source voltage, 5 pF with the source gates. The source's gate charge
* then steps VBP by 3 to 6 mV per clock edge. Fingers 2 um long keep the
* channel's own RC well under 1 ns.
XMC1 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u
XMC2 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u
XMC3 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u
XMC4 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u
XMC5 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u
XMC6 VDD VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82u pd=82u

* input pair
* About 100 squares at minimum length, so that gm/I stays between 17 and 21
* per volt from -0.05 to 0.5 V at tt and the pair still conducts at 0.5 V,
* 1.08 V and -40 C. Minimum length also keeps the load on the top plates low.
* Each side is eight 1.625 um fingers, one instance per drawn finger, because
* the kit draws its 2 nm length mismatch per instance. As one 13 um device a
* side that mismatch alone gave 5.9 mV sigma of offset at ff_hot.
XMIP1 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP2 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP3 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP4 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP5 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP6 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP7 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIP8 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN1 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN2 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN3 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN4 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN5 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN6 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN7 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMIN8 DN INN TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u

* integration node reset
XMRP DP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties DP well within the reset phase, little added load
XMRN DN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMRP

* latch inputs
* Their offset reaches the input divided by the preamp gain, which is lower
* at low common mode. Wide inputs trip at a lower integration-node voltage,
* which leaves the pair more headroom at low common mode and flattens that
* gain, and the larger area cuts their own mismatch.
XMLIP SP DP VSS VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLIN SN DN VSS VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMLIP

* latch source reset
* SP and SN are otherwise charged in reset only through the cross-coupled
* NMOS in weak inversion, so their level at the clock rise depended on the
* reset's length.
XMSSP SP CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSSN SN CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMSSP

* cross-coupled latch
* 0.3 um long, because at 0.13 um the kit's length mismatch alone moves a
* threshold by about 1.5 mV. The NMOS stay narrow to keep LP and LN light.
XMLNP LP LN SP VSS sg13_lv_nmos w=0.75u l=0.3u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ light latch nodes for fast regeneration
XMLNN LN LP SN VSS sg13_lv_nmos w=0.75u l=0.3u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as XMLNP
XMLPP LP LN VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores the high side to VDD
XMLPN LN LP VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMLPP

* latch reset
XMSP LP CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to keep the latch nodes light
XMSN LN CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMSP

* latch output buffers
* The gates of the SR latch load LP and LN by a capacitance that depends on
* the stored state, which moved the threshold 0.6 to 0.8 mV toward the last
* decision at a 0.25 V common mode. Two small inverters per side present the same load in either state.
XMDA1P LPI LP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ wide PMOS, LPI rises on a decision
XMDA1N LPI LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum load on LP
XMDA2P LPB LPI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ releases in the reset phase only
XMDA2N LPB LPI VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ wide NMOS, LPB falls on a decision
XMDB1P LNI LN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMDA1P
XMDB1N LNI LN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMDA1N
XMDB2P LNB LNI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMDA2P
XMDB2N LNB LNI VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XMDA2N

* NAND SR latch
* Small gates are enough to drive one flop input of the SAR logic.
XMAP1 OUTP LNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAP2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAN1 OUTP LNB XP VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAN2 XP OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBP1 OUTN LPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBP2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBN1 OUTN LPB XN VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBN2 XN OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends
