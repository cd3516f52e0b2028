*-------------------------------------------------------------------------------------------
* ibacs_phase_cosim.sp      Phase ring RTL in d_cosim
*-------------------------------------------------------------------------------------------
* Same name and pins as the gate view, build/logic/ibacs_phase_gates.sp: a deck includes one.
.subckt ibacs_phase VDD VSS CK RSTN EN0 EN1 EN2 EN3

*---- analog to digital --------------------------------------------------------------------
* Every XSPICE delay and edge is set here: bridges and d_cosim default to 1 ns, a whole clock
* period, which would shift the phases silently.
* Thresholds at 40 % and 60 % of the deck's vdd act as a Schmitt trigger about mid-supply:
* between them the bridge reports unknown, which the two-state RTL ignores (it keeps the old
* value). The 5 ps delay stands in for a flop's input stage.
aphase_in [%vd(CK VSS) %vd(RSTN VSS)] [d_ck d_rstn] phase_adc
.model phase_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=5p fall_delay=5p)

*---- phase ring RTL -----------------------------------------------------------------------
* vlnggen reorders ports: one input vector {rst_n, ck}, one output vector en[3:0], MSB first.
* EN changes one period early by intent: Rank-2's retiming flops take it on the next CK rise.
* delay=90p brings CK (50 %) to EN (50 %) within 10 ps of the gate view's clock-to-Q
* (logic_smoke, schematic, tt, 10 fF an EN: 182 ps rise and 187 ps fall here, 189 and 180 ps
* in the gate view). This view has no recovery window on the reset's release.
adut [d_rstn d_ck] [d_en3 d_en2 d_en1 d_en0] phase_rtl
.model phase_rtl d_cosim(simulation="$ROOT/build/logic/ibacs_phase.so"
+ delay=90p)

*---- digital to analog --------------------------------------------------------------------
* 30 ps edges keep the buffer's input free of a step. Unknown maps to mid-supply, so an X
* shows on a plot and is never taken for a 0 or a 1.
aphase_out [d_en0 d_en1 d_en2 d_en3] [%vd(en0_i VSS) %vd(en1_i VSS)
+ %vd(en2_i VSS) %vd(en3_i VSS)] phase_dac
.model phase_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p)

*---- enable drivers, kit cells ------------------------------------------------------------
* The deck includes the kit's sg13g2_stdcell.spice for these. sg13g2_buf_2 is stronger than
* the gate view's flop output: EN edges (20-80 %, 10 fF) are 27-30 ps here, 52-63 ps there.
xbuf0  EN0  en0_i  VDD  VSS  sg13g2_buf_2
xbuf1  EN1  en1_i  VDD  VSS  sg13g2_buf_2
xbuf2  EN2  en2_i  VDD  VSS  sg13g2_buf_2
xbuf3  EN3  en3_i  VDD  VSS  sg13g2_buf_2

.ends ibacs_phase
