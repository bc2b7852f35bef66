* bench rlatch: gobi_rlatch_1 swing, tail current, clock to Q, fmax, power and VCE
*
* Levels (the lead's interface, common brief): VCC = vdd, VEE = 0 (the substrate).
*   CK, CK_N: low vdd - 1.10, high vdd - 0.85 (from the clock EF buffer, one VBE below CML).
*   D, D_N at both ends of the latch's input range (second review, case 4), two passes:
*     pass 1, the comparator's outputs: high vdd - 0.03, low vdd - 0.20;
*     pass 2, the R-latch's own outputs: high VCC, low = the Q low level that pass 1
*             measured at the end of its long latching phase (VCC - I R).
*   VB: 250 uA (ideal) into a diode-connected gobi_tail_1, as benches/cs.sp. VB_EF: 0 V.
* Load on Q / Q_N: the next latch's data pair, stand-in two npn13G2 (Nx = 1), bases on
* Q / Q_N, collectors on VCC, emitters joined to an ideal 250 uA sink.
* The DUT's VCC pin through Vdcc (power_mw = vdd x its current at the operating point),
* its VEE pin through Vdee (tail_ua; tail_err_pct against the stated 335 uA: the 250 uA tail and the two bleeds).
*
* Each pass (every figure is printed once per pass):
* 1. op, CK high, D high: tail_ua, tail_err_pct, power_mw.
* 2. Test A (mode = 0), fixed times, 10 ps edges:
*      0 .. 1.4 ns CK high, D high (Q stores 1 at the CK fall, 1.405 ns);
*      1.4 .. 3.4 ns latching, 2 ns; D toggles every 0.25 ns from 1.6 ns, ends low at 3.1 ns;
*      3.4 ns CK rises with D low: Q falls (clk_q_ps, Q falling);
*      3.8 ns CK falls, Q stores 0; latching to 5.8 ns, D toggles, ends high at 5.5 ns;
*      5.8 ns CK rises with D high: Q rises (clk_q_ps, Q rising).
*    hold: Q - Q_N at 3.35 ns >= +150 mV and at 5.75 ns <= -150 mV (both polarities held
*    over 2 ns of latching with D toggling). swing_mv: Q and Q_N, from their levels at
*    3.35 ns and 5.75 ns. clk_q_ps: CK/CK_N crossing to Q/Q_N crossing (50 % of swing).
* 3. Test B (mode = 1) at each clock rate of the list 2.5 .. 30 GHz, from 1 ns on: CK high
*    in the first half of each period T (tracking), low in the second (latching); D
*    toggles every cycle at 0.75 T, the middle of the latching phase; edges min(10 ps, T/10).
*    Cycle k tracks D = low for even k, high for odd k. At 1 ns + (k + 0.95) T, late in
*    each latching phase, k = 1 .. 8: |Q - Q_N| >= 150 mV with the sign of the data
*    tracked in cycle k.
*    The threshold is the 150 mV single-ended swing row: a CML pair's outputs sit at VCC
*    and VCC - I R, so Q - Q_N swings +-I R, 2 x 150 mV = 300 mV peak to peak.
*    fmax_ghz: the highest rate of the list up to which every rate passes, and 0 when
*    the hold check of test A fails or the lowest rate fails. The sweep stops at the
*    first rate that fails, and is not run when the hold check fails (a latch with clock
*    and data swapped stopped ngspice at 7.5 GHz: "Timestep too small"). No measure of this part
*    can fail (find at a time inside the run), so a latch that does not store prints
*    fmax_ghz = 0.
* Transients start from zero (pup = 1): VCC, Iref, the load's sink and every input ramp
* from 0 to their values in the first 0.2 ns, and the first 1 ns is a power-up that no
* figure reads. With the clock and data swapped on the latch (fault
* rlatch_clk_data_swap), ngspice found the operating point at full supply but no first
* time step after it ("Timestep too small; initial timepoint"); `tran ... uic` failed the
* same way on the sound latch at ss; a crash is no catch (design review R7).
* Every analysis is written to rlatch.raw for the VCE post script (gobi_slice.vce).
* Measures that may find nothing on a latch that does not switch: tck1 tq1 tck2 tq2
* (the bench's may_fail); the figures that rest on them are printed only when they ran.
.param fghz = 10 mode = 0 pup = 0
.param dhi = {vdd - 0.03} dlo = {vdd - 0.20}
.param ckhi = {vdd - 0.85} cklo = {vdd - 1.10}
.param fck = {fghz*1e9} tper = {1/fck} tr = {min(10p, 0.1*tper)} tset = 1n
* pup = 1: the power-up of every transient (sources from 0 to their values in 0.2 ns)
Vcc vcc 0 pwl(0 {vdd*(1 - pup)} 0.2n {vdd})
Vee vee 0 0
Iref vcc vb pwl(0 {250u*(1 - pup)} 0.2n 250u)
.nodeset v(vb)=0.95
Xref vb vb vbef vcc vee gobi_tail_1
Vbef vbef 0 0
* test A: clock and data at fixed times (the first 1 ns is the power-up, see below)
Vcka cka 0 pwl(0 {ckhi} 1.4n {ckhi} 1.41n {cklo} 3.4n {cklo} 3.41n {ckhi} 3.8n {ckhi} 3.81n {cklo}
+ 5.8n {cklo} 5.81n {ckhi})
Vda da 0 pwl(0 {dhi} 1.6n {dhi} 1.61n {dlo} 1.85n {dlo} 1.86n {dhi} 2.1n {dhi} 2.11n {dlo}
+ 2.35n {dlo} 2.36n {dhi} 2.6n {dhi} 2.61n {dlo} 2.85n {dlo} 2.86n {dhi} 3.1n {dhi} 3.11n {dlo}
+ 4.0n {dlo} 4.01n {dhi} 4.25n {dhi} 4.26n {dlo} 4.5n {dlo} 4.51n {dhi} 4.75n {dhi} 4.76n {dlo}
+ 5.0n {dlo} 5.01n {dhi} 5.25n {dhi} 5.26n {dlo} 5.5n {dlo} 5.51n {dhi})
* test B: clock at fck, data toggling every cycle at 0.75 T
Vckb ckb 0 pulse({cklo} {ckhi} {tset} {tr} {tr} {tper/2 - tr} {tper})
Vdb db 0 pulse({dlo} {dhi} {tset + 0.75*tper - tr/2} {tr} {tr} {tper - tr} {2*tper})
* the DUT's inputs: one test's waveforms, and their complements
* (in the power-up, offsets that start at minus each input's first level and end at 0;
* linear, since a product with a ramp stopped ngspice's operating point with D at VCC)
.param ck0 = {ckhi*(1 - mode) + cklo*mode} d0 = {dhi*(1 - mode) + dlo*mode}
Vock ock 0 pwl(0 {-pup*ck0} 0.2n 0)
Vockn ockn 0 pwl(0 {-pup*(ckhi + cklo - ck0)} 0.2n 0)
Vod od 0 pwl(0 {-pup*d0} 0.2n 0)
Vodn odn 0 pwl(0 {-pup*(dhi + dlo - d0)} 0.2n 0)
Bck ck 0 v = v(cka)*(1 - {mode}) + v(ckb)*{mode} + v(ock)
Bckn ckn 0 v = {ckhi + cklo} - v(cka)*(1 - {mode}) - v(ckb)*{mode} + v(ockn)
Bd d 0 v = v(da)*(1 - {mode}) + v(db)*{mode} + v(od)
Bdn dn 0 v = {dhi + dlo} - v(da)*(1 - {mode}) - v(db)*{mode} + v(odn)
* device under test
Vdcc vcc dcc 0
Vdee dee 0 0
Xdut q qn d dn ck ckn vb vbef dcc dee gobi_rlatch_1
* load: the next latch's data pair (stand-in)
Xl1 vcc q le vee npn13G2 Nx=1
Xl2 vcc qn le vee npn13G2 Nx=1
Il le 0 pwl(0 {250u*(1 - pup)} 0.2n 250u)
.control
set num_threads=1
set appendwrite
* state across plots in variables: a vector belongs to the plot it was made in
set npass = 1
while $npass <= 2
  if $npass = 2
    alterparam dhi = $vccs
    alterparam dlo = $qlos
  end
  alterparam mode = 0
  alterparam pup = 0
  reset
  op
  let tail_ua = i(vdee)*1e6
  let tail_err_pct = abs(tail_ua - 335)/335*100
  let power_mw = v(vcc)*i(vdcc)*1e3
  let vccv = v(vcc)
  set vccs = $&vccv
  print tail_ua tail_err_pct power_mw
  write rlatch.raw
  * test A
  alterparam pup = 1
  reset
  tran 0.2p 6.2n 0 1p
  let dq = v(q) - v(qn)
  meas tran vhi find v(q) at=3.35n
  meas tran vlo find v(q) at=5.75n
  meas tran vhin find v(qn) at=5.75n
  meas tran vlon find v(qn) at=3.35n
  meas tran hold1 find dq at=3.35n
  meas tran hold0 find dq at=5.75n
  let swing_mv = (vhi - vlo)*1e3
  print swing_mv
  let swing_mv = (vhin - vlon)*1e3
  print swing_mv
  set qlos = $&vlo
  let holdok = 0
  if hold1 >= 0.15
    if hold0 <= -0.15
      let holdok = 1
    end
  end
  print holdok
  let tck1 = -1
  let tq1 = -1
  let tck2 = -1
  let tq2 = -1
  meas tran tck1 when v(ck)=v(ckn) rise=1 from=3.3n to=3.6n
  meas tran tq1 when dq=0 fall=1 from=3.3n to=3.79n
  meas tran tck2 when v(ck)=v(ckn) rise=1 from=5.7n to=6.0n
  meas tran tq2 when dq=0 rise=1 from=5.7n to=6.19n
  if tq1 > 0
    if tck1 > 0
      let clk_q_ps = (tq1 - tck1)*1e12
      print clk_q_ps
    end
  end
  if tq2 > 0
    if tck2 > 0
      let clk_q_ps = (tq2 - tck2)*1e12
      print clk_q_ps
    end
  end
  write rlatch.raw
  * test B: the rates
  alterparam mode = 1
  set fmax = 0
  set going = $&holdok
  foreach f 2.5 5 7.5 10 12.5 15 17.5 20 22.5 25 30
    if $going > 0
      alterparam fghz = $f
      reset
      let tp = 1e-9/$f
      let tstop = 1e-9 + 9.2*tp
      let tmax = tp/100
      tran 0.1p $&tstop 0 $&tmax
      let tp = 1e-9/$f
      let dq = v(q) - v(qn)
      let ok = 1
      let sg = 1
      let k = 1
      while k <= 8
        let ts = 1e-9 + (k + 0.95)*tp
        meas tran dqs find dq at=$&ts
        if sg*dqs < 0.15
          let ok = 0
        end
        let sg = -sg
        let k = k + 1
      end
      if ok > 0
        set fmax = $f
      else
        set going = 0
      end
      write rlatch.raw
    end
  end
  let fmax_ghz = $fmax
  print fmax_ghz
  if $npass = 1
    set npass = 2
  else
    set npass = 3
  end
end
.endc
.end
