* ibacs_servo: one replica-gain servo (review finding R3). Two in ibacs_bias, one a rank.
*
* A replica half-rank (pair and triode loads at the main rank's current densities, tail from
* NBT) gets a DC input step dV = I_s (R_p + R_t + R_q) between N1 and N2, with I_s = 20 uA mirrored
* from IREF through a kit rppd string. A differential-difference amplifier compares the replica's
* output step with the step I_s * R_t between R1 and R2, nested in the same string; its second stage and a source follower drive
* OUT, the loads' on-level VBLr, so that
*     A_replica = (V(OB) - V(OA)) / dV = R_t / (R_p + R_t + R_q) = 8.5k / 10k = 0.85
* a ratio of like resistors, free of mu_n/mu_p. dV = 200 mV is the full-scale differential input,
* so the loop holds the mean slope over full scale. The main rank's loads are restored to VBLr
* each cycle, so its gain follows the replica's.
* Loop: OUT -> FB (replica load gates) -> OA, OB -> pair 1 -> Y -> second stage W -> follower -> OUT.
* Two-stage Miller amplifier: Cc = 0.19 pF (with a 3 kohm nulling resistor) across the second stage sets the dominant pole; the
* follower's pole is gm_sf / C_VBL, with C_VBL about 0.3 pF in ibacs_bias. In the product OUT and FB are one net;
* the loop bench opens it between them.
* The replica's step rises with VBL to a peak (loads near saturation) and then collapses (loads near
* off): read alone, the collapse looks like low gain and would hold VBL high for good. Two things
* keep the loop on the rising side: RB high (RSTN low) pulls OUT near VSS, so the loop starts from
* low gain, with W parked near the follower's threshold; and XMgd pulls Y up (VBL down) whenever OA falls far below its normal level.
.subckt ibacs_servo VDD VSS IREF NBT RB OUT FB wpair=0.5u lpair=0.13u wload=0.75u lload=0.13u
XMs N2 IREF VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ string current 20 uA, mirrored from the input diode (2u/0.5u at 50 uA)
XMrt RT NBT VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ replica tail 100 uA: the main tail at 1/4 (Rank-1) or 1/8 (Rank-2)
XMra OA N1 RT VSS sg13_lv_nmos w={wpair} l={lpair} ng=1 ad={wpair*0.34u} as={wpair*0.34u} pd={2*wpair+0.68u} ps={2*wpair+0.68u}  $ replica pair: the main pair at the same current density
XMrb OB N2 RT VSS sg13_lv_nmos w={wpair} l={lpair} ng=1 ad={wpair*0.34u} as={wpair*0.34u} pd={2*wpair+0.68u} ps={2*wpair+0.68u}
XMla OA FB VDD VDD sg13_lv_pmos w={wload} l={lload} ng=1 ad={wload*0.34u} as={wload*0.34u} pd={2*wload+0.68u} ps={2*wload+0.68u}  $ replica loads, gates on FB (= VBLr): the main load at the same scale
XMlb OB FB VDD VDD sg13_lv_pmos w={wload} l={lload} ng=1 ad={wload*0.34u} as={wload*0.34u} pd={2*wload+0.68u} ps={2*wload+0.68u}
XMt1 T1 IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ error amplifier: a differential-difference pair, 100 uA a tail (its gm sets how fast the loop settles after reset)
XMt2 T2 IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMp1a X OB T1 VSS sg13_lv_nmos w=3u l=2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ I(X) - I(Y) = gm((OB-OA) - (R1-R2)) = gm(A - 0.85) * dV: positive when the replica gain is high
XMp1b Y OA T1 VSS sg13_lv_nmos w=3u l=2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ L 2: Vgs about 0.75 V leaves the pair 0.3 V of Vds under the mirror (inputs near VDD - 0.13 V); offset 1 mV is 0.5 % of dV
XMp2a X R2 T2 VSS sg13_lv_nmos w=3u l=2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp2b Y R1 T2 VSS sg13_lv_nmos w=3u l=2u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMgd Y OA VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ guard: off while OA sits near VDD - 0.2 V; when the replica's outputs collapse (VBL past the gain peak, loads near off) it pulls Y up and VBL down, so the loop has no second stable state
XMmx X X VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u  $ mirror load, 100 uA a side, near weak inversion: X sits about 0.75 V, and the pairs' saturation margin is X - VCM + Vth
XMmy Y X VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMcs W Y VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ second stage, 50 uA: the mirror's current density, so Y rests at X when balanced (no systematic offset); Y up lowers W and OUT
XMcl W IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 50 uA sink; W rests near 0.7 V, so both devices stay saturated (gain about 40)
XMsf VDD W OUT VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ source follower to OUT = VBLr near 0.13 V: no device of the gain stage has to work at that level, and OUT is low-impedance for the loads' restore charge
XMsk OUT IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ follower's sink, about 40 uA (triode at 0.13 V: it only has to pull)
XMrw W RB WR VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ RSTN low: W parked on a diode at about the follower's threshold, not at VSS, so VBL moves as soon as reset releases
XMyx Y RB X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ RSTN low: Y tied to X, so the second stage rests at the mirror's balance and W on the diode at the follower's own current: no wind-up after release
XMwd WR WR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ the diode: the follower's size, carrying the second stage's current in reset
XMrs OUT RB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* String: VDD -Ra- N1 -Rp- R1 -Rt- R2 -Rq- N2 - XMs (20 uA). The reference step R1-R2 is nested
* inside the input step N1-N2, so both pairs of the amplifier sit at one common mode (about
* VDD - 0.15 V, with the replica's outputs) and one current sets both steps.
XRa VDD N1 VSS rppd w=0.5u l=4.6u  $ 2.5 kohm: input common mode VDD - 0.15 V, between the two ranks' input common modes
XRp N1 R1 VSS rppd w=0.5u l=1.3u  $ 0.75 kohm
XRt R1 R2 VSS rppd w=0.5u l=16.4u  $ 8.5 kohm: the target step, 0.85 of the input step
XRq R2 N2 VSS rppd w=0.5u l=1.3u  $ 0.75 kohm: input step (Rp + Rt + Rq) * 20 uA = 200 mV
XCc WZ Y cap_cmim w=11u l=11u  $ 0.19 pF Miller capacitor across the second stage: dominant pole at Y, crossover about 38 MHz, phase margin about 75 deg at tt
XRz W WZ VSS rppd w=0.5u l=5.7u  $ 3 kohm nulling resistor, above 1/gm of the second stage: moves the Miller zero into the left half-plane
* Estimated wire loads (schematic only; removed once the block is drawn)
XCw1 OA VSS cparasitic c=2f  $ estimate
XCw2 OB VSS cparasitic c=2f  $ estimate
XCw3 Y VSS cparasitic c=3f  $ estimate
XCw4 W VSS cparasitic c=3f  $ estimate
.ends ibacs_servo
