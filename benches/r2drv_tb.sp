*-------------------------------------------------------------------------------------------
* r2drv_tb.sp               Rank-2 driver timing, levels and reset at tt
*-------------------------------------------------------------------------------------------

*---- kit, tt, 1.2 V, 27 C -----------------------------------------------------------------
* Run from benches/ (ngspice -b r2drv_tb.sp) with a .spiceinit that loads the kit's OSDI models
* and sets num_threads=1. Schematics, with the cells' estimated wire loads.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.include ../cells/ibacs_boost.sp
.include ../cells/ibacs_r1.sp
.include ../cells/ibacs_r2_drv.sp
.option method=gear reltol=1e-4

*---- supplies, bias levels in place of ibacs_bias -----------------------------------------
VDD    vdd    0   {vdd}
VDDR1  vddr1  0   {vdd}
VBC2   vbc2   0   0.3
VBL2   vbl2   0   0.25

*---- clock, reset, enables ----------------------------------------------------------------
* RSTN falls again at 21.4 ns, while window 2 is open, for an asynchronous close. EN is as
* the phase logic makes it: 0000 until two CK rises after the release (its synchroniser),
* then one-hot, each change 300 ps after a CK rise. EN keeps running after 21.4 ns, so RSTN
* alone must shut the windows.
Vck    ckx    0   pulse(0 {vdd} 0.5n 30p 30p 470p 1n)  $ 1 GHz, 30 ps edges
Rck    ckx    ck  50
Vrst   rstn   0   pwl(0 0 3.2n 0 3.25n {vdd} 21.4n {vdd} 21.45n 0)
Ven0   en0    0   pulse(0 {vdd} 5.775n 50p 50p 950p 4n)
Ven1   en1    0   pulse(0 {vdd} 6.775n 50p 50p 950p 4n)
Ven2   en2    0   pulse(0 {vdd} 7.775n 50p 50p 950p 4n)
Ven3   en3    0   pulse(0 {vdd} 8.775n 50p 50p 950p 4n)

*---- driver and its loads -----------------------------------------------------------------
xdut   vdd 0 ck rstn en0 en1 en2 en3 g0 g1 g2 g3 gl0 gl1 gl2 gl3 gd vbl2 vbc2 ph0 ph1 ph2 ph3 tr0 tr1 tr2 tr3
+      ibacs_r2_drv
Cg0    g0     0   30f
Cg1    g1     0   30f
Cg2    g2     0   30f
Cg3    g3     0   30f
Cl0    gl0    0   20f
Cl1    gl1    0   20f
Cl2    gl2    0   20f
Cl3    gl3    0   20f
Cgd    gd     0   40f
Cp0    ph0    0   30f
Cp1    ph1    0   30f
Cp2    ph2    0   30f
Cp3    ph3    0   30f
Ct0    tr0    0   2f   $ a trim DAC's enable buffer
Ct1    tr1    0   2f
Ct2    tr2    0   2f
Ct3    tr3    0   2f

*---- Rank-1 on the same CK and RSTN -------------------------------------------------------
* Own supply, tail off (NB1 = 0): only its clock path and boosted drivers matter here, so its
* re-entry into track is timed on the same edge as each window's close.
VIN    r1in   0   0.6
VBC1   vbc1   0   0.3
VBL1   vbl1   0   0.25
xr1    vddr1 0 r1in r1in ck rstn r1op r1on vbl1 vbc1 0 r1gc r1gl r1ckb r1ckp ibacs_r1

*---- highest Rank-2 cascode gate ----------------------------------------------------------
* The tail current flows through the cascode with the highest gate.
Btp    tailg  0   v=max(max(max(v(g0),v(g1)),max(v(g2),v(g3))),v(gd))

.control
set noaskquit
tran 5p 22.5n
meas tran vddv find v(vdd) at=1e-9
let vh = 0.5*vddv

*---- gate levels, open and shut -----------------------------------------------------------
* Branch k open at 7.55 + k ns (50 ps after the CK rise that closes it, before any corner's
* close), shut at 9.0 + k ns. Mid levels from branch 0's.
let k = 0
while k < 4
  let topen = 7.55e-9 + k*1e-9
  let tshut = 9.0e-9 + k*1e-9
  set kk = "$&k"
  meas tran ghi find v(g{$kk}) at=$&topen
  meas tran glo find v(g{$kk}) at=$&tshut
  meas tran gllo find v(gl{$kk}) at=$&topen
  meas tran glhi find v(gl{$kk}) at=$&tshut
  echo g{$kk}_hi_v = $&ghi
  echo g{$kk}_lo_v = $&glo
  echo gl{$kk}_lo_v = $&gllo
  echo gl{$kk}_hi_v = $&glhi
  if k = 0
    let midg = 0.5*(ghi + glo)
    let midgl = 0.5*(glhi + gllo)
  end
  let k = k + 1
end

*---- gap gate levels ----------------------------------------------------------------------
* GD low 50 ps after the CK rise at 12.5 ns (window 2 still open); high in the middle of the
* gap between window 1's close and window 2's open on the CK rise at 11.5 ns
meas tran gdlo find v(gd) at=12.55e-9
meas tran tc4 when v(g1)=$&midg fall=1 td=11.3e-9
meas tran to4 when v(g2)=$&midg rise=1 td=11.3e-9
let tgm = 0.5*(tc4 + to4)
meas tran gdhi find v(gd) at=$&tgm
echo gd_hi_v = $&gdhi
echo gd_lo_v = $&gdlo
let midgd = 0.5*(gdhi + gdlo)
* GD while RSTN is low, at the start
meas tran gdrst min v(gd) from=0.2e-9 to=3.2e-9
echo gd_rst_min_v = $&gdrst
* lowest of the highest Rank-2 cascode gate over the run
meas tran tailmin min v(tailg) from=6.5e-9 to=21.4e-9
echo tail_gate_min_v = $&tailmin

*---- Rank-1 gate mid levels ---------------------------------------------------------------
* Sample cascode and load gates in track at 8.25 ns and in hold at 8.7 ns, inside both phases
* at every corner
meas tran r1chi find v(r1gc) at=8.25e-9
meas tran r1clo find v(r1gc) at=8.7e-9
meas tran r1llo find v(r1gl) at=8.25e-9
meas tran r1lhi find v(r1gl) at=8.7e-9
let midr1c = 0.5*(r1chi + r1clo)
let midr1l = 0.5*(r1lhi + r1llo)

*---- flop clock-to-Q and blank width, every CK rise from 6.5 to 20.5 ns -------------------
* CK (50 %) to R (50 %), rise and fall; the first rise after reset has no falling R.
* Blank: BLB low, 50 % to 50 %.
let j = 0
let tcq = 0
let blmin = 1
let blmax = 0
while j < 15
  let tck0 = 6.3e-9 + j*1e-9
  let kr = j - 4*floor(j/4)
  let kf = (kr + 3) - 4*floor((kr + 3)/4)
  set kr = "$&kr"
  set kf = "$&kf"
  meas tran tck when v(ck)=$&vh rise=1 td=$&tck0
  meas tran trr when v(xdut.r{$kr})=$&vh rise=1 td=$&tck0
  meas tran tbf when v(xdut.blb)=$&vh fall=1 td=$&tck0
  meas tran tbr when v(xdut.blb)=$&vh rise=1 td=$&tck0
  let x = trr - tck
  let tcq = (tcq + x + abs(tcq - x))/2
  if j > 0
    meas tran trf when v(xdut.r{$kf})=$&vh fall=1 td=$&tck0
    let x = trf - tck
    let tcq = (tcq + x + abs(tcq - x))/2
  end
  let x = tbr - tbf
  let blmin = (blmin + x - abs(blmin - x))/2
  let blmax = (blmax + x + abs(blmax - x))/2
  let j = j + 1
end
let x = tcq*1e12
echo tcq_ps = $&x
let x = blmin*1e12
echo blank_ps = $&x
let x = blmax*1e12
echo blank_max_ps = $&x

*---- windows at the gates, 14 closes ------------------------------------------------------
* Sample j = 0..13 is window k = j mod 4, open from the CK rise at 6.5 + j ns to the one at
* 7.5 + j ns. At the gates a window is open while Gk is above its mid level and GLk below
* its own: it closes at the first of Gk falling and GLk rising through mid, and opens at the
* later of Gk rising and GLk falling.
* window k closes and window k+1 opens on the CK rise at 7.5 + j ns
let j = 0
let gap = 1
let ctr = 1
let dg = 0
let dgl = 0
let r4min = 1
let r4max = -1
let gdcmin = 1
let gdcmax = -1
let gdomin = 1
let gdomax = -1
let phh = 1
let pho = 1
let oh = 1
while j < 14
  let k = j - 4*floor(j/4)
  let kn = (k + 1) - 4*floor((k + 1)/4)
  set k = "$&k"
  set kn = "$&kn"
  let tck0 = 7.3e-9 + j*1e-9
  meas tran tck when v(ck)=$&vh rise=1 td=$&tck0
  meas tran tgf when v(g{$k})=$&midg fall=1 td=$&tck0
  meas tran tglr when v(gl{$k})=$&midgl rise=1 td=$&tck0
  meas tran tgdr when v(gd)=$&midgd rise=1 td=$&tck0
  meas tran tphf when v(ph{$k})=$&vh fall=1 td=$&tck0
  meas tran tr1c when v(r1gc)=$&midr1c rise=1 td=$&tck0
  meas tran tr1l when v(r1gl)=$&midr1l fall=1 td=$&tck0
  let tclose = (tgf + tglr - abs(tgf - tglr))/2
* the next window's edges are searched from this close on
  meas tran tgr when v(g{$kn})=$&midg rise=1 td=$&tclose
  meas tran tglf when v(gl{$kn})=$&midgl fall=1 td=$&tclose
  meas tran tgdf when v(gd)=$&midgd fall=1 td=$&tclose
  meas tran tphr when v(ph{$kn})=$&vh rise=1 td=$&tclose
  let tckf = tck0 + 0.6e-9
  meas tran tr1h when v(r1gc)=$&midr1c fall=1 td=$&tckf
  let topen = (tgr + tglf + abs(tgr - tglf))/2
  let ttrack = (tr1c + tr1l - abs(tr1c - tr1l))/2
  let x = topen - tclose
  let gap = (gap + x - abs(gap - x))/2
  let x = ttrack - tclose
  let ctr = (ctr + x - abs(ctr - x))/2
  let x = tgf - tck
  let dg = (dg + x + abs(dg - x))/2
  let x = tglr - tck
  let dgl = (dgl + x + abs(dgl - x))/2
  let x = tglr - tgf
  let r4min = (r4min + x - abs(r4min - x))/2
  let r4max = (r4max + x + abs(r4max - x))/2
* GLk rise less Gk fall at branch k's first close
  if j < 4
    let x = x*1e12
    echo r4_skew{$k}_ps = $&x
  end
  let x = tgdr - tclose
  let gdcmin = (gdcmin + x - abs(gdcmin - x))/2
  let gdcmax = (gdcmax + x + abs(gdcmax - x))/2
  let x = tgdf - topen
  let gdomin = (gdomin + x - abs(gdomin - x))/2
  let gdomax = (gdomax + x + abs(gdomax - x))/2
  let x = tphf - tclose
  let phh = (phh + x - abs(phh - x))/2
  let x = tphr - topen
  let pho = (pho + x - abs(pho - x))/2
  let x = tr1h - topen
  let oh = (oh + x - abs(oh - x))/2
  let j = j + 1
end
* smallest close(k) to open(k+1)
let x = gap*1e12
echo window_gap_ps = $&x
* worst CK rise to Gk fall and to GLk rise, mid levels
let x = dg*1e12
echo ck_g_fall_ps = $&x
let x = dgl*1e12
echo ck_gl_rise_ps = $&x
* GLk rise less Gk fall over all 14 closes
let x = r4min*1e12
echo r4_skew_min_ps = $&x
let x = r4max*1e12
echo r4_skew_max_ps = $&x
* smallest close to Rank-1's track start (first of its GC rise and GL fall)
let x = ctr*1e12
echo close_track_ps = $&x
* GD rise less the close: negative when the gap cascode is up first
let x = gdcmin*1e12
echo gd_close_min_ps = $&x
let x = gdcmax*1e12
echo gd_close_max_ps = $&x
* GD fall less the open: positive when GD falls after the window is open
let x = gdomin*1e12
echo gd_open_min_ps = $&x
let x = gdomax*1e12
echo gd_open_max_ps = $&x
* PHk fall less window k's close: positive when OUTk is held as PHk falls
let x = phh*1e12
echo ph_hold_min_ps = $&x
* PHk rise less window k's open
let x = pho*1e12
echo ph_open_min_ps = $&x
* open to Rank-1's next sample (its GC fall after the CK fall): positive when the branch is
* open before Rank-1 holds
let x = oh*1e12
echo open_hold_ps = $&x

*---- reset with window 2 open, RSTN falls at 21.4 ns --------------------------------------
* RSTN fall to G2 fall, mid level
meas tran trst when v(rstn)=$&vh fall=1 td=21.3e-9
meas tran tg2rst when v(g2)=$&midg fall=1 td=21.3e-9
let x = (tg2rst - trst)*1e12
echo rst_g_fall_ps = $&x
* GD from 0.7 ns after RSTN falls
meas tran gdrst2 min v(gd) from=22.1e-9 to=22.5e-9
echo gd_rst2_min_v = $&gdrst2
* parked levels
meas tran g2rst find v(g2) at=22.4e-9
meas tran gl2rst find v(gl2) at=22.4e-9
meas tran ph2rst find v(ph2) at=22.4e-9
echo g2_rst_v = $&g2rst
echo gl2_rst_v = $&gl2rst
echo ph2_rst_v = $&ph2rst

*---- mean supply currents over one turn of the ring (4 ns) --------------------------------
meas tran ivdd avg i(vdd) from=12.5e-9 to=16.5e-9
meas tran ivbc2 avg i(vbc2) from=12.5e-9 to=16.5e-9
meas tran ivbl2 avg i(vbl2) from=12.5e-9 to=16.5e-9
let x = -ivdd*1e6
echo idd_ua = $&x
* Drawn from VBC2 and VBL2. A negative figure is charge the block returns into the pin,
* which the bias block must sink.
let x = -ivbc2*1e6
echo ivbc2_ua = $&x
let x = -ivbl2*1e6
echo ivbl2_ua = $&x
.endc
.end
