* ibacs_phase (co-simulation view) -- Rank-2 phase generator, RTL in ngspice.
*
* Same name and pins as the synthesised view build/logic/ibacs_phase_gates.sp,
* so a deck includes one or the other. The RTL (rtl/ibacs_phase.sv, through
* the wrapper rtl/ibacs_phase_cosim.sv) runs in d_cosim from the library that
* `make logic` builds. Interface:
*   CK    sample clock (1 GHz), RSTN asynchronous reset (active low);
*   EN0..EN3 one-hot enables, advancing on CK rise, one period early by intent
*   (a transistor retiming flop downstream samples them on the next CK rise).
* The including deck must
*   - define .param vdd (supply, V): bridge thresholds and levels follow it;
*   - load the kit's sg13g2_stdcell.spice (the EN drivers are kit cells).
* Every XSPICE delay and edge is set here: bridges and d_cosim default to
* 1 ns, a whole clock period, which would silently shift the phases.
*
.subckt ibacs_phase VDD VSS CK RSTN EN0 EN1 EN2 EN3

* Analog -> digital. Thresholds at 40 % / 60 % of vdd, referred to VSS: a
* crossing of the far threshold switches the state; in between the bridge
* reports UNKNOWN, which the two-state RTL ignores (it keeps the old value),
* so this acts as a Schmitt trigger around mid-supply, as the input stage of
* a CMOS flop switches near vdd/2. 5 ps stands in for that input stage.
aphase_in [%vd(CK VSS) %vd(RSTN VSS)] [d_ck d_rstn] phase_adc
.model phase_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=5p fall_delay=5p)

* The RTL. Input vector order {rst_n, ck}, output vector en[3:0] (first node
* = most significant bit; see rtl/ibacs_phase_cosim.sv).
* delay=90p: with the bridges and the output buffer below, CK rise (50 %) to
* EN (50 %) comes to the clock-to-Q of the synthesised view within 10 ps
* (benches/logic_smoke.sh, measures ck2en_rise / ck2en_fall; schematic, tt,
* 1.2 V, 27 C, 10 fF per EN: this view 182 ps rise / 187 ps fall, gate view
* 189 ps / 180 ps), so the two views line up in time. Reset release has no
* recovery window in this view (see benches/logic_smoke.sp for the gate
* view's).
adut [d_rstn d_ck] [d_en3 d_en2 d_en1 d_en0] phase_rtl
.model phase_rtl d_cosim(simulation="$ROOT/build/logic/ibacs_phase.so"
+ delay=90p)

* Digital -> analog, referred to VSS. 30 ps edges: fast next to the 1 ns
* period and slow enough to keep the buffer input free of a step. Unknown
* maps to mid-supply so an X is visible on a plot and not taken for a 0 or 1.
aphase_out [d_en0 d_en1 d_en2 d_en3] [%vd(en0_i VSS) %vd(en1_i VSS)
+ %vd(en2_i VSS) %vd(en3_i VSS)] phase_dac
.model phase_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p)

* A kit buffer per enable: EN has a real driver (output resistance, edges
* that slow with the load and the corner), as the flops of the gate view do.
* sg13g2_buf_2 is stronger than sg13g2_dfrbpq_1's Q stage: EN 20-80 % edges
* into 10 fF are 27-30 ps here against 52-63 ps in the gate view (same run,
* measures en_rise_2080 / en_fall_8020).
xbuf0 EN0 en0_i VDD VSS sg13g2_buf_2
xbuf1 EN1 en1_i VDD VSS sg13g2_buf_2
xbuf2 EN2 en2_i VDD VSS sg13g2_buf_2
xbuf3 EN3 en3_i VDD VSS sg13g2_buf_2

.ends ibacs_phase
