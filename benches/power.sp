*-------------------------------------------------------------------------------------------
* power.sp                  Supply power of the whole circuit
*-------------------------------------------------------------------------------------------

*---- supply and reset ---------------------------------------------------------------------
vdd    VDD   0     {vdd}
iref   VDD   IREF  50u  $ drawn from VDD: counts
vrst   RSTN  0     pwl(0 0 5n 0 5.05n {vdd})  $ 5 ns, CK running

*---- clock and full-scale tone, 242.1875 MHz, 50 and 25 ohm -------------------------------
* The bench's CK and input sources do not count.
vck    ck0   0     pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck    ck0   CK    50
vinp   inp0  0     dc 1.0 sin(1.0 0.1 242.1875meg)
vinn   inn0  0     dc 1.0 sin(1.0 -0.1 242.1875meg)
rsp    inp0  INP   25
rsn    inn0  INN   25

*---- circuit, trim code 16 ----------------------------------------------------------------
xdut   VDD 0 INP INN CK RSTN IREF
+ 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 VDD
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N PH0 PH1 PH2 PH3 ibacs_top
XCph0  PH0  0  cap_cmim  w=4.5u  l=4.5u  $ 31 fF: a sub-ADC's strobe input
XCph1  PH1  0  cap_cmim  w=4.5u  l=4.5u
XCph2  PH2  0  cap_cmim  w=4.5u  l=4.5u
XCph3  PH3  0  cap_cmim  w=4.5u  l=4.5u
* The phase logic as kit standard cells, simulated as their sg13_lv transistors, so the
* logic's and every clock buffer's power counts.
.include $ROOT/cells/ibacs_top.sp
.include $ROOT/build/logic/ibacs_phase_gates.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* reltol 1e-3 for CI's time: 3.9 s of CPU a simulated ns against 9.4 at 1e-4. At tt with no
* mismatch it raises every branch's gain 3.6 % and scatters the branches by 0.4 % (1e-4: 0.08 %).
.option reltol=1e-3

*---- VDD times mean supply current, twelve 4 ns frames after the servos settle ------------
.control
save i(vdd) v(vdd)
tran 20p 80n
let p = -i(vdd) * v(vdd)
meas tran p_avg avg p from=32n to=80n
let total_mw = p_avg * 1000
print total_mw
.endc
.end
