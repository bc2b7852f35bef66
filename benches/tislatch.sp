* bench tislatch: gobi_tislatch_1 swing, tail current, clock-to-Q, highest clock rate, power, VCE
*
* Levels (common brief of the latches): clock from the clock EF buffer, CK/CK_N low
* vdd - 1.10, high vdd - 0.85 (10 ps edges, at most a fifth of the period). Data at both
* ends of the level range, one run each (own = 0, 1): the comparator's outputs (high
* vdd - 0.03, low vdd - 0.20) and this latch's own outputs (high vdd - 0.12, low
* vdd - 0.29, gobi_tislatch_1 datasheet).
* Load: the next latch's data pair, two npn13G2 (Nx = 1), bases on Q / Q_N, collectors
* on VCC, emitters joined to an ideal 250 uA sink. Bias: VB from 250 uA into a
* diode-connected gobi_tail_1; VB_EF tied to 0 V.
* Figures (each printed `name = number`):
*   tail_ua, tail_err_pct: the DUT's VEE pin current (its own 0 V source Vdee) at the
*     operating point (transparent, D high), against the stated 975 uA.
*   power_mw: v(vcc) x the DUT's VCC pin current (its own 0 V source Vccd), same point.
*   swing_mv: Q and Q_N high minus low, read late in two 2 ns latching phases that hold
*     1 and 0 while D toggles every 300 ps and ends opposite to the stored value
*     (so the swing is the held one, with the data pulling the other way).
*   clk_q_ps: CK/CK_N crossing to the Q and Q_N crossings of 50 % of their swing, at the
*     two clock edges that follow those latching phases: Q falling and Q_N rising, then
*     Q rising and Q_N falling.
*   fmax_ghz: the highest rate of the list 2.5 .. 30 GHz, walked upwards and stopped at
*     the first that fails, at which the latch stores right: D changes every cycle in the
*     middle of the latching phase (3/4 of the period), and at 95 % of each of 10 periods
*     (late in each latching phase) Q - Q_N has the stored sign with at least the
*     150 mV of the single-ended swing row (vmin below). A rate is tried only if both
*     long latching phases above held with |Q - Q_N| >= vmin. The lowest of the two data
*     level sets is printed; 0 when no rate latches (design review R7). Before any
*     transient, an operating point per level set (transparent, D high) must give
*     Q - Q_N >= vmin; else no transient runs for that set and it counts 0 (a latch
*     wired wrongly can stop ngspice's first time step, and a crash is no result).
*   vce_max_v comes from the post script (gobi_slice.vce) reading tislatch.raw.
* The measures tqf tqnr tqr tqnf (Q crossings) may fail on a latch that does not work:
* signoff's may_fail lists them; each starts at 0 and its clk_q_ps is printed only if
* it was found. The rate search reads only `find ... at=` measures.
.param fclk = 10e9 sel = 0 own = 0
.param dhi = {vdd - 0.03*(1-own) - 0.12*own} dlo = {vdd - 0.20*(1-own) - 0.29*own}
.param tper = {1/fclk} tr = {min(10p, 0.2/fclk)}
Vcc vcc 0 {vdd}
Iref vcc vb 250u
.nodeset v(vb)=0.95
Xref vb vb vbef vcc 0 gobi_tail_1
Vbef vbef 0 0
* normalised waveforms, 0 = low, 1 = high
* sel = 1: clock at fclk (high first), data toggling at 3/4 of each period
Vckf ckf 0 pulse(1 0 {tper/2} {tr} {tr} {tper/2-tr} {tper})
Vdf df 0 pulse(0 1 {0.75*tper-tr/2} {tr} {tr} {tper-tr} {2*tper})
* sel = 0: store 1, hold 2 ns (D toggles, ends at 0), store 0, hold 2 ns (ends at 1)
Vckl ckl 0 pwl(0 1 300p 1 310p 0 2300p 0 2310p 1 2600p 1 2610p 0 4600p 0 4610p 1)
Vdl dl 0 pwl(0 1 500p 1 510p 0 800p 0 810p 1 1100p 1 1110p 0 1400p 0 1410p 1 1700p 1 1710p 0 2000p 0 2010p 1 2100p 1 2110p 0 2800p 0 2810p 1 3100p 1 3110p 0 3400p 0 3410p 1 3700p 1 3710p 0 4000p 0 4010p 1 4300p 1 4310p 0 4400p 0 4410p 1)
Bck ck 0 v = {vdd-1.10} + 0.25*({sel}*v(ckf) + (1-{sel})*v(ckl))
Bckn ckn 0 v = {vdd-0.85} - 0.25*({sel}*v(ckf) + (1-{sel})*v(ckl))
Bd d 0 v = {dlo} + ({dhi}-{dlo})*({sel}*v(df) + (1-{sel})*v(dl))
Bdn dn 0 v = {dhi} - ({dhi}-{dlo})*({sel}*v(df) + (1-{sel})*v(dl))
* device under test, its VCC and VEE pins through their own 0 V sources
Vccd vcc vccd 0
Vdee dee 0 0
Xdut q qn d dn ck ckn vb vbef vccd dee gobi_tislatch_1
Bdq dq 0 v = v(q) - v(qn)
* load: the next latch's data pair
Xl1 vcc q le 0 npn13G2 Nx=1
Xl2 vcc qn le 0 npn13G2 Nx=1
Il le 0 250u
.control
set num_threads=1
set appendwrite
set vmin = 0.15
alterparam sel = 0
alterparam own = 0
reset
op
let tail_ua = i(vdee)*1e6
let tail_err_pct = abs(tail_ua - 975)/975*100
let power_mw = v(vcc)*i(vccd)*1e3
print tail_ua tail_err_pct power_mw
write tislatch.raw
set fmin = 1e12
foreach lv 0 1
  alterparam own = $lv
  alterparam sel = 0
  reset
  op
  set fm = 0
  set going = 0
  if v(dq) ge $vmin
    set going = 1
  else
    echo "* transparent with D high, Q - Q_N is not above vmin: no transient, fmax 0"
  end
  if $going > 0
    tran 0.5p 4.9n
    write tislatch.raw
    meas tran vqh find v(q) at=2250p
    meas tran vql find v(q) at=4550p
    meas tran vqnh find v(qn) at=4550p
    meas tran vqnl find v(qn) at=2250p
    meas tran hold1 find v(dq) at=2250p
    meas tran hold0 find v(dq) at=4550p
    let swing_mv = (vqh - vql)*1e3
    print swing_mv
    let swing_mv = (vqnh - vqnl)*1e3
    print swing_mv
    let tqf = 0
    meas tran tqf when v(q)='(vqh+vql)/2' fall=1 td=2300p
    let tqnr = 0
    meas tran tqnr when v(qn)='(vqnh+vqnl)/2' rise=1 td=2300p
    let tqr = 0
    meas tran tqr when v(q)='(vqh+vql)/2' rise=1 td=4600p
    let tqnf = 0
    meas tran tqnf when v(qn)='(vqnh+vqnl)/2' fall=1 td=4600p
    if tqf > 0
      let clk_q_ps = (tqf - 2305p)*1e12
      print clk_q_ps
    end
    if tqnr > 0
      let clk_q_ps = (tqnr - 2305p)*1e12
      print clk_q_ps
    end
    if tqr > 0
      let clk_q_ps = (tqr - 4605p)*1e12
      print clk_q_ps
    end
    if tqnf > 0
      let clk_q_ps = (tqnf - 4605p)*1e12
      print clk_q_ps
    end
    set going = 0
    if hold1 ge $vmin
      if hold0 le -$vmin
        set going = 1
      end
    end
  end
  foreach f 2.5e9 5e9 7.5e9 10e9 12.5e9 15e9 17.5e9 20e9 22.5e9 25e9 30e9
    if $going > 0
      alterparam fclk = $f
      alterparam sel = 1
      reset
      let tstopv = 10/$f
      set tstop = "$&tstopv"
      let tstepv = 0.01/$f
      set tstep = "$&tstepv"
      tran $tstep $tstop
      write tislatch.raw
      let tp = 1/$f
      let worst = 10
      let sg = -1
      let k = 0
      while k < 10
        let ts = (k + 0.95)*tp
        let vs = -10
        meas tran vs find v(dq) at=$&ts
        if sg*vs < worst
          let worst = sg*vs
        end
        let sg = -sg
        let k = k + 1
      end
      echo "* fmax search: $f Hz, least signed |Q - Q_N| at the sample points $&worst V"
      if worst ge $vmin
        set fm = $f
      else
        set going = 0
      end
    end
  end
  if $fm < $fmin
    set fmin = $fm
  end
end
let fmax_ghz = $fmin/1e9
print fmax_ghz
.endc
.end
