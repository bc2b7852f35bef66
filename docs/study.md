# The latch study

The question is whether the TIS-latch beats the R-latch on npn13G2 after extraction, as
A 4 bit 10 GS/s Flash ADC frontend in SiGe technology with very low power consumption
(Ritter and Möller) argues in its Section III at another node and supply. On the drawn
cells at 2.5 V it does not. We run the four extracted latches at 10 GHz with a
near-Nyquist coherent sine and score each with the paper's own figure of merit (Section
III.C), at tt and ss. In both pairs that the study compares, the R-latch scores more than
twice the TIS-latch at the middle of the latching phase, and the TIS-latch's score turns
negative at the early storing offsets, where its output still holds the previous bit
(Section 4, "The pairs": at equal current of 250 uA, gobi_tislatch_lp1 scores +0.35
against gobi_rlatch_lp1's +1.01 at ss, from `signoff sim signoff/gobi.toml
study_tislatch_lp --corner ss` and `study_rlatch_lp`). Even the fast TIS-latch, at about
three times the R-latch's current, scores below gobi_rlatch_1, and its tracking pair is
saturated at ss.

The reason is headroom. The TIS output node is driven by I_2 - I_1 alone, and keeping
every HBT at VBC <= 0.4 V at ss (design review R17) limits I_1 (R_C + R_F) to about
0.37 V, which leaves gobi_tislatch_lp1 52 uA in its core and a clock-to-Q of 58 to 80 ps
(its datasheet). The R-latch has its whole tail on the output node.

The R-latch has its own weakness. In the paper's worst case of Section III.A (full-scale
output, then half an LSB of the other sign for one clock period) both drawn R-latches
store the wrong sign at ss at their drawn loads, and eq. (16) with the measured node
capacitance comes out optimistic (Section 1, "The bound on the drawn R-latches"). The
sine's figure of merit is an area over all 64 stored samples, so the few samples taken
near a zero crossing weigh little in it.

The method of the architecture's Section 8, steps 1 to 4, is coded in
`gobi_slice/study.py`, with its tests in `tests/test_study.py` and
`tests/test_study_post.py`. Sections 1 to 3 give the method and what its tests show,
Section 4 the runs on the extracted latches. Those runs are signoff `[[bench]]` entries
whose `post` script is `python3 -m gobi_slice.study post`, so signoff supplies the
extracted cells, the models and the corners. The ramp's bubble count and a plot of the
figures are not made yet (Not run yet, below).

## 1. The RC bound (Section III.A, eqs. (11) to (16))

During tracking, the difference of the two output nodes' current laws is eq. (11),
C dv_out/dt + v_out/R = i_C3,4, solved by eq. (12). The worst case of Section III.A:
the output starts at positive full scale, eq. (13) v_out(0) = I_1 R, and the input
steps to -V_LSB/2, so the track pair gives the constant current of eq. (14),
i_C3,4 = -(V_LSB/2)(I_1/V_K). Eq. (12) then is

    v_out(t) = I_1 R e^(-t/RC) - (V_LSB/2)(I_1/V_K) R (1 - e^(-t/RC))      worst_case_vout()

It crosses 0 at t = RC ln(V_K/(V_LSB/2) + 1). Eq. (15) asks v_out(T_clk/2) < 0, which is
eq. (16):

    RC < (T_clk/2) / ln(V_K/(V_LSB/2) + 1)                                  rc_bound()
    R  < rc_bound / C                                                        r_max()

I_1 cancels out of the bound; it only scales the waveform. T_clk is the paper's
*effective* clock period (the time in which the clock pair's collector current exceeds
I_1/2: 78 ps in the paper), not 1/f_clk; the caller chooses it. Every input must be a
finite positive number (t >= 0 for the waveform); anything else raises `GobiError`.

On the paper's inputs (C = 20 fF, V_LSB = 30 mV, I_1 = 300 uA, V_K = 70 mV,
T_clk = 78 ps), by hand: ln(70/15 + 1) = 1.73460, RC < 39 ps / 1.73460 = 22.48 ps,
R < 1124 Ohm; the paper states R < 1.1 kOhm. The code, on the same inputs (the
table is written by `make`, which runs `python3 -m gobi_slice.study_page`):

<!-- generated: rc_paper by `python3 -m gobi_slice.study_page` from `study.rc_bound`, `study.r_max` and `study.worst_case_vout` on the paper's inputs; do not edit down to the end mark -->
| figure | value |
|---|---|
| rc_max_ps | 22.4836 |
| r_max_ohm | 1124.18 |
| v_out(T_clk/2) at R = 1.1 kOhm (eq. (12) worst case) | -2.6453 mV (negative: stores right) |
| v_out(T_clk/2) at R = 1.123 kOhm (eq. (12) worst case) | -0.1312 mV (negative: stores right) |
| v_out(T_clk/2) at R = 1.125 kOhm (eq. (12) worst case) | +0.0917 mV (not negative: stores wrong) |
<!-- end generated: rc_paper -->

### The bound on the drawn R-latches

We put the extracted gobi_rlatch_1 and gobi_rlatch_lp1 through eq. (16) with inputs
measured on the cells themselves, and then check the bound against a load sweep of the
same extracted netlists. Both runs are signoff `command =` benches (`study_rc` and
`study_rc_lp`, code in `gobi_slice/study_rc.py`), so signoff supplies the extracted cell,
the models and the corner. The bias reference and the load (the next latch's data pair at
250 uA) are those of `benches/latch_control.inc`, and the clock and data levels are the
shared bench's.

**Node capacitance.** The latch is held in tracking (CK high, D = D_N at the middle of
the data levels, vdd - 115 mV) and an AC current of +1 A is driven into Q and -1 A out of
Q_N. C is the differential-mode capacitance per output node, Im(Y)/omega at 1 GHz with
Y = 2 / (v(Q) - v(Q_N)), which is the C of eq. (11). The 10 GHz figure is printed beside
it to show that C is flat over the band that matters. Below about 400 MHz the figure
rises because of the model's self-heating network, so 1 GHz is the lowest clean point.

The hand sum adds the same node's parts. The extracted capacitor cards are reduced to
the node in differential mode, with Q at +1 V, Q_N at -1 V, every other net of the cell at
AC ground, and Magic's floating metal islands solved for zero charge. A card between Q
and Q_N counts twice. Every HBT of the cell and of the load pair adds its operating-point
capacitances from ngspice's op of the same deck: B-E (cbe, cbex and the model's cbeo),
B-C (cbc, cbcx, cbep and cbco) and collector-substrate (cbcp). The load rppd adds its
body capacitance at the Q end (ca a + cp p from the model card and the instance's a2, p2).
The substrate resistor of npn13G2 is left out, which is well under 1 % at 1 GHz. Note that
the extracted cards are only a fifth to a quarter of C. The rest is junction and
diffusion capacitance, so an RC bound from the cards alone would be 4 to 5 times too
high (design review R5).

<!-- generated: rc_drawn_c by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk); do not edit down to the end mark -->
| latch | corner | C, AC at 1 GHz (fF) | C, AC at 10 GHz (fF) | wiring cards (fF) | cell HBTs (fF) | load pair (fF) | load rppd body (fF) | hand sum (fF) | hand - AC |
|---|---|---|---|---|---|---|---|---|---|
| gobi_rlatch_1 | tt | 28.50 | 28.46 | 7.71 | 14.33 | 5.72 | 0.27 | 28.02 | -1.7 % |
| gobi_rlatch_1 | ss | 30.98 | 30.92 | 7.71 | 16.06 | 6.42 | 0.27 | 30.45 | -1.7 % |
| gobi_rlatch_lp1 | tt | 25.70 | 25.67 | 5.25 | 14.21 | 5.72 | 0.30 | 25.47 | -0.9 % |
| gobi_rlatch_lp1 | ss | 28.17 | 28.11 | 5.25 | 15.93 | 6.42 | 0.30 | 27.89 | -1.0 % |
<!-- end generated: rc_drawn_c -->

**The other inputs of eq. (16).** V_K is I_1 over the slope of the tracking pair's
differential collector current at v_in = 0, from a DC sweep of the input in steps of
1 mV (central difference). I_1 is the tracking pair's own current, which includes the
td bleed, so it is larger than the tail. By hand, eq. (1) gives V_K = 2 nf VT + I_1 RE(T)
with nf, RE and XRE from the model card. The base resistance over beta is left out
(about 0.3 Ohm). T_clk is the paper's effective period: twice the time in which the
clock pair's tracking-side collector current exceeds half the tail's DC current, taken on
the drawn-load run of the sweep. The hand figure is the clock period, 100 ps, which an
ideal switch on this bench's symmetric clock would give. The measured period is about
10 % shorter because the tail node's capacitance is charged through the clock pair at
every clock edge (the pair's summed current swings between about 40 and 540 uA there),
which delays the rising crossing and advances the falling one. V_LSB is 31 mV.

The drawn R is the load rppd's DC resistance at the tracking operating point (ngspice's
r_dc of the instance). We use r_dc because the instance's r_ac output of r3_cmc is not its
small-signal resistance. An AC run of one rppd alone gave the r_dc value. G is the
differential-mode conductance per node from the same AC run. It is well below 1/R
because the td and tl bleeds keep the latching pair conducting in tracking, and its
cross-coupling subtracts its gm.

<!-- generated: rc_drawn_bound by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk); do not edit down to the end mark -->
| latch | corner | I_1 (uA) | V_K (mV) | V_K by hand (mV) | T_clk (ps) | T_clk by hand (ps) | C (fF) | RC bound (ps) | r_max (Ohm) | drawn R (Ohm) | G per node (mS) | largest R, right sign at the end of tracking (Ohm) | largest R, right sign stored (Ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gobi_rlatch_1 | tt | 288.3 | 62.54 | 60.88 | 90.03 | 100 | 28.50 | 27.85 | 977 | 738 | 0.604 | 738 (1 x) | 905 (1.25 x) |
| gobi_rlatch_1 | ss | 281.0 | 75.29 | 72.29 | 90.20 | 100 | 30.98 | 25.51 | 824 | 809 | 0.694 | 623 (0.75 x) | 623 (0.75 x) |
| gobi_rlatch_lp1 | tt | 226.2 | 60.19 | 59.11 | 89.28 | 100 | 25.70 | 28.15 | 1095 | 841 | 0.811 | 841 (1 x) | 1033 (1.25 x) |
| gobi_rlatch_lp1 | ss | 222.1 | 72.70 | 70.31 | 89.50 | 100 | 28.17 | 25.74 | 914 | 923 | 0.813 | 495 (0.5 x) | 709 (0.75 x) |
<!-- end generated: rc_drawn_bound -->

**Load sweep.** The body length l of the two load rppd cards (VCC to Q and VCC to Q_N)
is scaled in a copy of the extracted netlist, and every other card is kept, so the
extracted parasitics stay as drawn. The rppd's own body capacitance grows with l, which is
below 1 % of C at every point. Each point runs the worst case of Section III.A at 10 GHz
with the shared bench's 10 ps clock edges. D is held at the full data levels for three
clock periods, so the output is latched at positive full scale. At the CK rise that
starts the next tracking phase, D - D_N steps to -V_LSB/2 = -15.5 mV around the middle of
the data levels and is held for a clock period. The table gives v(Q) - v(Q_N) at the start
and the end of the effective tracking phase (the clock pair's current rising and falling
through half the tail's). The end is the instant of eq. (15). The last figure is taken in
the middle of the following latching phase, which is what the latch stores. R is the load's r_dc at the tracking operating
point of each point. The list stops at 2.5 times, because at 3 times the output swing
saturates the latching pair and ngspice found no first time step at ss.

<!-- generated: rc_drawn_sweep by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_rc` and `study_rc_lp` at tt and ss (study_rc.mk); do not edit down to the end mark -->
| latch | corner | figure | 0.5 x | 0.75 x | 1 x | 1.25 x | 1.5 x | 1.75 x | 2 x | 2.5 x |
|---|---|---|---|---|---|---|---|---|---|---|
| gobi_rlatch_1 | tt | R (Ohm) | 404 | 571 | 738 | 905 | 1072 | 1239 | 1406 | 1740 |
| gobi_rlatch_1 | tt | v_out, start of tracking (mV) | +124.8 | +182.9 | +239.7 | +296.1 | +352.2 | +408.1 | +463.9 | +575.5 |
| gobi_rlatch_1 | tt | v_out, end of tracking (mV) | -23.0 | -17.9 | -4.5 | +14.3 | +38.2 | +67.0 | +100.2 | +177.0 |
| gobi_rlatch_1 | tt | v_out, stored (mV) | -83.8 | -115.3 | -111.5 | -41.1 | +90.6 | +155.3 | +190.6 | +242.2 |
| gobi_rlatch_1 | ss | R (Ohm) | 438 | 623 | 809 | 995 | 1181 | 1366 | 1552 | 1924 |
| gobi_rlatch_1 | ss | v_out, start of tracking (mV) | +133.5 | +197.8 | +258.9 | +318.9 | +378.4 | +437.7 | +496.9 | +611.8 |
| gobi_rlatch_1 | ss | v_out, end of tracking (mV) | -13.4 | -0.4 | +20.9 | +48.9 | +82.9 | +122.0 | +165.3 | +260.1 |
| gobi_rlatch_1 | ss | v_out, stored (mV) | -43.9 | -41.5 | +3.6 | +70.1 | +124.5 | +163.9 | +196.6 | +261.2 |
| gobi_rlatch_lp1 | tt | R (Ohm) | 455 | 648 | 841 | 1033 | 1226 | 1419 | 1612 | 1997 |
| gobi_rlatch_lp1 | tt | v_out, start of tracking (mV) | +105.9 | +158.2 | +208.1 | +257.0 | +305.4 | +353.6 | +401.5 | +497.2 |
| gobi_rlatch_lp1 | tt | v_out, end of tracking (mV) | -19.9 | -15.4 | -3.4 | +14.4 | +37.2 | +64.2 | +94.8 | +164.2 |
| gobi_rlatch_lp1 | tt | v_out, stored (mV) | -55.9 | -78.2 | -69.2 | -21.4 | +49.4 | +101.7 | +135.2 | +183.5 |
| gobi_rlatch_lp1 | ss | R (Ohm) | 495 | 709 | 923 | 1138 | 1352 | 1566 | 1781 | 2209 |
| gobi_rlatch_lp1 | ss | v_out, start of tracking (mV) | +114.7 | +173.7 | +227.9 | +280.4 | +332.1 | +383.5 | +434.9 | +537.2 |
| gobi_rlatch_lp1 | ss | v_out, end of tracking (mV) | -11.8 | +0.9 | +21.7 | +48.7 | +80.7 | +116.9 | +156.4 | +242.8 |
| gobi_rlatch_lp1 | ss | v_out, stored (mV) | -28.6 | -24.9 | +4.4 | +46.3 | +86.0 | +119.2 | +148.7 | +208.4 |
<!-- end generated: rc_drawn_sweep -->

The bound is a guide, not a pass mark, and it comes out optimistic. At tt both latches
keep the right sign at the end of tracking at their drawn loads and lose it at 1.25
times, below the bound. The stored sign holds one step further, and the bound falls
between that point and the next. At ss both drawn latches store the wrong sign in this
worst case, and the largest load that keeps it is 0.75 times the drawn one. The
latching pair is the main reason. The bleeds keep it conducting in tracking, and its
positive feedback, which eq. (11) leaves out, holds the output on its old side while it
passes through zero (G in the second table is about half of 1/R).

## 2. The output signal quality assessment (Section III.C)

### Step 1: coherent sampling — `coherent(f_clk, n, m) -> Plan`

N / f_clk = T_sim = M / f_sig, so f_sig = M f_clk / N and T_sim = N / f_clk. N and M
must be whole numbers (a float such as 8.0, a string or a bool is refused), N >= 2,
M >= 1, and gcd(N, M) = 1, else the samples repeat and `GobiError` is raised. Step 4
also needs N even (see below), so a study run picks N even and M odd. Example:
f_clk = 10 GHz, N = 64, M = 31 gives f_sig = 4.84375 GHz, T_sim = 6.4 ns.

### Step 2: storing — `storing_times(...)`, `store(time, v, t_clk, n, t_rise, offset=0, latch_on="ck_low")`

The output (the differential v(Q) - v(Q_N), as `read_waveform(raw, "q", "q_n")` gives
it from the one transient plot of an ngspice raw file) is stored once in each of N
latching phases. The clock phase that latches is a parameter:

- `latch_on="ck_low"` (the default, the project's latches: transparent while CK is high,
  holding while CK is low). `t_rise` is the CK rising edge (CK - CK_N crossing 0 upwards)
  that starts the first tracking phase counted. Tracking k runs t_rise + k T_clk ..
  + T_clk/2, latching k runs t_rise + (k + 1/2) T_clk .. t_rise + (k + 1) T_clk, and
  store k is at **t_rise + k T_clk + 3 T_clk/4 + offset**, k = 0 .. N-1.
- `latch_on="ck_high"` (a latch whose clock pins get CK_N, CK): store k is at
  t_rise + k T_clk + T_clk/4 + offset.

The storing phase offset must lie in -T_clk/4 .. +T_clk/4, the latching phase (its two
ends are the clock edges; an offset past them is refused). The waveform is interpolated
linearly between its time points. Refused: empty or missing arrays, arrays of unequal
length or of one point, values that are not finite or not numbers, a time that goes
backwards (equal neighbours are allowed), and any storing time before the first or after
the last time point (no extrapolation). `offset_grid(t_clk, count)` gives `count`
offsets evenly over -T_clk/4 .. +T_clk/4.

### Step 3: reorder — `phase_order(n, m)`, `reorder(samples, m)`

Sample n is taken at signal phase (n M mod N)/N (plus a constant: the sine's phase at
sample 0, the same for all). The reordered output takes at place j the sample n with
n M mod N = j, that is n = j M^-1 mod N: one signal period in phase steps of 1/N. For
N = 7, M = 3 the order is 0 5 3 1 6 4 2.

### Step 4: correlate — `pattern(n)`, `correlate(y, v_s, mode="circular") -> Correlation`

The unit pattern p is N/2 ones, then N/2 minus ones. **Odd N is refused** (there is no
N/2), in `pattern`, `correlate` and, before any storing, `assess`. At lag m, pattern
sample j meets output sample j + m - N, so at m = 1 the pattern's last sample meets the
output's first, as the paper defines it:

    c(m) = sum_{j=0}^{N-1} p[j] y[(j + m - N) mod N],   m = 1 .. 2N          (circular)

**How the 2N lags arise.** The paper's two end statements (m = 1: the pattern's last
sample meets the output's first; m = 2N: the pattern's first meets the output's last)
describe a linear correlation of two N-sample sequences, which has only 2N - 1 lags: the
pattern's first sample meets the output's last at m = 2N - 1. The code's default is
circular: the reordered output is one period of a periodic pattern (T_sim holds exactly M
whole signal periods, step 1), and the rectangle in it sits at a rotation set by the
sine's phase at the first sample and the latch's delay, neither of which is a property
of the latch. Over m = 1 .. 2N the circular c(m) runs exactly two periods
(c(m + N) = c(m)); at every m = 1 .. 2N - 1 it pairs the same samples as the linear form
plus the wrapped ones (c(m) = c_lin(m) + c_lin(m +- N), tested), and m = 2N repeats
m = N. `mode="linear"` gives the paper's linear form over m = 1 .. 2N - 1, where only
0 <= j + m - N < N is summed.

The figure is the peak, the greatest c(m), normalised by V_S N (the area of an ideal
rectangle of height V_S). `m_peak` is the smallest m at which it occurs. V_S is the
next stage's threshold in the same (differential) volts as the output. The study's
benches take V_S = 150 mV, the |Q - Q_N| that the latch benches' fmax search asks for:
a fully switched CML pair gives |Q - Q_N| = I R, its single-ended swing, so a latch that
meets the 150 mV swing row scores about 1 (design review R15).

What the two forms see:

| reordered output (N = 8) | circular | linear |
|---|---|---|
| V_S p (ideal, aligned) | 1 at m = 8 | 1 at m = 8 |
| V_S p rotated by k samples | 1 at m = k | (N - k)/N (7/8 for k = 1, at m = 9) |
| one sample of wrong sign | (N - 2)/N = 0.75 | |
| all at V_S/2 | 0.5 | |
| -V_S p (output inverted throughout) | 1 at m = N/2 = 4 | 0.5 at m = 4 |

The circular form does not tell a latch whose output is inverted throughout from one
whose rectangle sits half a period later: both give 1, at lags N/2 apart. The study
benches fix the sine's phase, so the lag of the peak tells which, and the `post` script
takes its figure near the lag that the input gives (Section 4).
The linear form's peak instead falls with any rotation, so it would mark an ideal latch
below 1 for the bench's phase, not for the latch.

### Steps 2 to 4 together — `assess(time, v, plan, t_rise, v_s, offsets, latch_on, mode)`

One `Assessment` per storing phase offset: the storing times, the stored values, the
reordered values and the `Correlation`. The command line does the same on a raw file:

    python3 -m gobi_slice.study assess --raw X.raw --node q --node-n q_n --f-clk 10g \
        --n 16 --m 7 --t-rise 100p --v-s 0.3 --offset-count 5

It prints a table of offset, normalised peak and m_peak as `*` comment lines and one
figure, `peak_norm_min` (the least over the offsets). The study benches use the `post`
subcommand instead (Section 4).
Errors print `study: ERROR ...` on stderr, no figure, and exit 1. `rc` and `coherent`
subcommands print the figures of Sections 1 and 2, step 1 (`--help` lists them; numbers
take SPICE suffixes: 20f, 78p, 10g).

## 3. What the tests show

`tests/test_study.py` and `tests/test_study_post.py`, which `make check` runs. Inputs are
in `tests/cases/study/` (its README lists them).

- RC bound: the paper's case gives 1124.2 Ohm (1.12 kOhm within 1 %); the eq. (12)
  worst case at T_clk/2 is negative at 0.999 x the bound, positive at 1.001 x, 0 to
  rounding at it; v_out(0) = I_1 R; -2.645 mV at R = 1.1 kOhm and -70.71 mV as
  t -> infinity, by hand. Zero, negative, NaN, infinite, missing, string and bool inputs
  are refused, as are negative or empty times.
- Coherent sampling: 10 GHz, N = 64, M = 31 against hand values; N, M not mutually prime
  (64/32, 64/2, 15/9, 16/16), not positive whole numbers (0, -8, 8.0, "8", True, None,
  N = 1) and a bad clock (0, negative, NaN, inf, None) are refused.
- Storing: on a triangle waveform against hand values at offsets 0, +20 ps, -20 ps and
  -T_clk/4, and latching while CK is high; on a sine on a 0.1 ps grid at 0, +10 ps and
  -10 ps against sine table values (within 2e-5); just inside and just past the end and
  the start of the waveform (500 ps in, 501 ps out; 0 ps in, -1 ps out); offsets just past
  +-T_clk/4 refused, +T_clk/4 accepted; ten garbled waveforms (empty, missing, unequal
  length, one point, time backwards, NaN, inf, two-dimensional, strings) refused; an
  unknown latching phase refused.
- Reorder: N = 7, M = 3 and N = 8, M = 3 against hand-written orders; coherent samples
  of a sine reordered into one period; non-coprime, empty, NaN and non-integer M refused.
- Correlate: the ideal pattern returns 1 (N = 2, 8, 64) at m = N, and at m = k when
  rotated by k; one flipped sign returns (N - 2)/N (0.75 for N = 8 at six positions,
  62/64 for N = 64); half height 0.5; two metastable (0 V) samples 0.75; the peak picked
  in both orders (greatest at the later lag 8 or at the earlier lag 2, with a second,
  lower local peak present); the inversion row of the table above; the linear form's
  end lags and 7/8 for a one-sample rotation; the circular = linear + wrapped identity
  on seeded random data; odd N (both forms), empty, missing, NaN, two-dimensional
  outputs, V_S <= 0 and an unknown mode refused.
- Through ngspice: `ideal_latch.sp` (run by the test in a tmp dir) gives 1 at m = 16 at
  offsets -25, -20, 0 and +20 ps, the reordered samples being the pattern itself; its
  inverted pair 1 at m = 8 (circular) and 0.5 (linear); a first CK rise at 180 ps puts
  the last store past the run's end and is refused. The command line gives
  `peak_norm_min = 1.00000` on it.
- Raw files: the differential and single-ended waveform of a hand-written raw file;
  a file with no transient plot, one with two, a missing node and a missing file refused.
- The study's `post` script (`tests/test_study_post.py`): the rows of the figure table in
  Section 4 (aligned 1, inverted -1, rotated by 5 or 8 lags 1, by 9 lags 0.9375, by 16
  lags 0.5 by the tie rule, by 17 lags -0.5625); the greatest |c| picked in both orders;
  a lag window of N/4 or more refused; a clock with a missing cycle or the wrong period,
  an input that is not coherent and an input of 0 at a closing edge refused. On
  synthetic raw files the greatest VCE and VBC are taken over the runs in both orders;
  a missing raw file, one scale's raw file missing (no figure printed for any scale), a
  garbled raw file and a missing node are refused. `ideal_latch.sp` through the script
  gives 1 at offset 0 at m = 16 and its inverted pair -1. On the run of
  `study_rlatch` at tt, the method's store 21 at scale 1 equals ngspice's `meas` within
  1 uV, and the operating point's tail current equals bench rlatch's 334.8 uA within
  0.1 %.

The method on the ideal latch at five offsets (`assess` on the raw file of
`ngspice -b ideal_latch.sp`, written by `make` through `python3 -m gobi_slice.study_page`):

<!-- generated: ideal_latch by `python3 -m gobi_slice.study_page` from `ngspice -b ideal_latch.sp` (tests/cases/study/, one thread) read by `study.assess`; do not edit down to the end mark -->
| offset (ps) | -25 | -12.5 | 0 | +12.5 | +25 |
|---|---|---|---|---|---|
| peak / (V_S N) | 1.00000 | 1.00000 | 1.00000 | 1.00000 | 0.73387 |
| m_peak | 16 | 16 | 16 | 16 | 13 |
<!-- end generated: ideal_latch -->

At +25 ps = +T_clk/4 the storing time is the next CK rise, where the ideal latch turns
transparent and its output is switching at that very instant (the stored values of six
samples are interpolated mid-step), so the figure drops there. This is the behavioural
stand-in's edge, not a latch result.

## 4. The study on the extracted latches

### The benches

Each latch has a deck of its own (`benches/study_rlatch.sp`, `study_tislatch.sp`,
`study_rlatch_lp.sp` and `study_tislatch_lp.sp`, signoff benches `study_rlatch` and so
on), and every one includes `benches/study_control.inc`. The control block takes the
bias, the load and the levels of `benches/latch_control.inc`, so the latch types are
measured as in their own latch benches.

| item | value |
|---|---|
| bias | 250 uA times the scale from VCC into a diode-connected gobi_tail_1 on VB; scales 0.75, 1, 1.5 and 2 |
| load | the next latch's data pair: two npn13G2 on Q and Q_N over a fixed 250 uA |
| clock | 10 GHz, CK and CK_N between vdd - 1.10 V and vdd - 0.85 V, 10 ps edges; the latch tracks while CK is high |
| data | D and D_N in antiphase about vdd - 0.115 V, 85 mV each (D - D_N = 170 mV peak, the full data levels), at f_sig = 31/64 x 10 GHz = 4.84375 GHz, starting at the crest |
| sampling | N = 64, M = 31, T_sim = 6.4 ns after a lead of 10 cycles, so the first counted CK rise is at 1 ns |
| runs | per scale an operating point (`tail_ua_x100` and so on) and one transient of 7.5 ns, both in `study_LATCH_x100.raw` (and `_x75`, `_x150`, `_x200`) |

With the phase at the crest and a whole lead, the sine at every closing edge sits half a
phase step (0.5/64 of a period) from a zero crossing. Every transient powers up from 0 V
over 0.2 ns, because gobi_tislatch_lp1 at twice its current at ss found its operating
point but no first time step after it. The raw file keeps the transient from 0.95 ns,
which leaves the ramp out of the VCE and VBC figures. The operating point is taken at
full supply, with CK high and D high as in the latch benches.

### The figure

The `post` script (`python3 -m gobi_slice.study post`) reads each scale's raw file. It
finds the 64 CK rises and falls, each within T_clk/20 of where the plan puts it, reads
the sign of D - D_N at the 64 closing edges, reorders those signs and correlates them
with the pattern. The lag of that peak, `m_expected`, is where an ideal latch's output
peaks, and signs that are not one rectangle are refused. Then Q - Q_N is stored at nine
offsets (-25 ps to +25 ps in steps of 6.25 ps), reordered and correlated, and the figure
is c(m) / (V_S N) at the lag within +-8 (N/8) of `m_expected` where |c(m)| is greatest,
with V_S = 150 mV on Q - Q_N (the fmax search's threshold).

One lag is 1/(N f_sig) = 3.2 ps of shift in the sampling instant, so a latch whose
effective sampling instant lies within 25.8 ps of the closing edge still gets its whole
peak, while an output inverted throughout scores minus its peak instead of the plain
circular 1. For N = 64:

| reordered output | plain circular peak | figure |
|---|---|---|
| V_S p at the input's lag | 1 | 1 |
| -V_S p (inverted throughout) | 1, at 32 lags off | -1 |
| V_S p rotated by 5 lags | 1 | 1 |
| V_S p rotated by 9 lags | 1 | (64 - 4)/64 = 0.9375, at the window's edge |
| V_S p rotated by 17 lags | 1 | -0.5625: the inverted peak is nearer the window |

Note that at the earliest offsets the output is still settling from the tracking phase,
so a slow latch can score below 0 there: in the first stored instants it still holds
the previous, opposite bit. The script prints, per scale:

| figure | what |
|---|---|
| `peak_x100_o0` .. `_o8` | the figure at offsets `offset_ps_o0` .. `_o8` |
| `peak_x100_off0`, `peak_x100_min` | at offset 0, and the least over the nine offsets |
| `m_expected_x100`, `m_peak_x100`, `m_taken_x100` | the input's lag, the plain circular peak's lag and the figure's lag, at offset 0 |
| `vce_max_v_x100`, `vbc_max_v_x100` | the largest VCE and VBC = v(b) - v(c) of any HBT of the cell in that run (`gobi_slice.headroom`) |
| `vce_max_v`, `vbc_max_v` | the same over the four runs |

The deck itself prints `tail_ua_x100` (the VEE pin current at the operating point) and
`dq_store_x100` (ngspice's own `meas` of store 21 at offset 0, which the tests compare
with the script's). `*` lines give the plain circular peak and its lag at every offset.

### Output quality against storing phase offset

The paper's Fig. 10.d and 11.d as a table: the figure at scale 1 against the storing
phase offset (ps).

<!-- generated: study_offsets by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_LATCH --corner tt` and `... --corner ss` (LATCH: rlatch, tislatch, rlatch_lp, tislatch_lp), run.log and post.log; do not edit down to the end mark -->
| latch | corner | -25 | -18.75 | -12.5 | -6.25 | 0 | +6.25 | +12.5 | +18.75 | +25 |
|---|---|---|---|---|---|---|---|---|---|---|
| gobi_rlatch_1 | tt | +0.995 | +0.950 | +1.184 | +1.303 | +1.363 | +1.387 | +1.392 | +1.386 | +1.344 |
| gobi_rlatch_1 | ss | +0.847 | +0.822 | +0.990 | +1.149 | +1.255 | +1.325 | +1.370 | +1.397 | +1.397 |
| gobi_tislatch_1 | tt | +1.027 | +0.923 | +0.847 | +0.957 | +1.074 | +1.144 | +1.179 | +1.192 | +1.213 |
| gobi_tislatch_1 | ss | +0.996 | +0.959 | +0.863 | +0.893 | +0.987 | +1.078 | +1.140 | +1.177 | +1.210 |
| gobi_rlatch_lp1 | tt | +0.814 | +0.757 | +0.922 | +1.057 | +1.142 | +1.194 | +1.224 | +1.239 | +1.220 |
| gobi_rlatch_lp1 | ss | +0.694 | +0.667 | +0.752 | +0.897 | +1.013 | +1.098 | +1.157 | +1.199 | +1.219 |
| gobi_tislatch_lp1 | tt | -0.439 | -0.318 | +0.390 | +0.440 | +0.470 | +0.503 | +0.539 | +0.581 | +0.630 |
| gobi_tislatch_lp1 | ss | -0.466 | -0.388 | -0.282 | +0.296 | +0.346 | +0.377 | +0.408 | +0.443 | +0.482 |
<!-- end generated: study_offsets -->

### Output quality against current

The figure at offset 0 and the least over the nine offsets, per scale of the bias
reference, with the tail current at each corner and the largest VBC of the run at ss.

<!-- generated: study_scales by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_LATCH --corner tt` and `... --corner ss` (LATCH: rlatch, tislatch, rlatch_lp, tislatch_lp), run.log and post.log; do not edit down to the end mark -->
| latch | scale | tt: tail (uA) | tt: at 0 | tt: least | ss: tail (uA) | ss: at 0 | ss: least | ss: largest VBC (V) |
|---|---|---|---|---|---|---|---|---|
| gobi_rlatch_1 | 0.75 | 273 | +1.077 | +0.769 | 262 | +0.969 | +0.671 | +0.207 |
| gobi_rlatch_1 | 1 | 335 | +1.363 | +0.950 | 324 | +1.255 | +0.822 | +0.269 |
| gobi_rlatch_1 | 1.5 | 459 | +1.941 | +1.322 | 447 | +1.808 | +1.126 | +0.403 (over 0.4) |
| gobi_rlatch_1 | 2 | 582 | +2.498 | +1.669 | 570 | +2.339 | +1.427 | +0.524 (over 0.4) |
| gobi_tislatch_1 | 0.75 | 733 | +0.710 | +0.596 | 727 | +0.645 | +0.607 | +0.310 |
| gobi_tislatch_1 | 1 | 974 | +1.074 | +0.847 | 966 | +0.987 | +0.863 | +0.424 (over 0.4) |
| gobi_tislatch_1 | 1.5 | 1455 | +1.802 | +1.388 | 1442 | +1.704 | +1.369 | +0.637 (over 0.4) |
| gobi_tislatch_1 | 2 | 1933 | +2.518 | +1.946 | 1916 | +2.393 | +1.792 | +0.780 (over 0.4) |
| gobi_rlatch_lp1 | 0.75 | 199 | +0.873 | +0.611 | 194 | +0.753 | +0.542 | +0.180 |
| gobi_rlatch_lp1 | 1 | 250 | +1.142 | +0.757 | 244 | +1.013 | +0.667 | +0.255 |
| gobi_rlatch_lp1 | 1.5 | 350 | +1.670 | +1.062 | 344 | +1.519 | +0.924 | +0.390 |
| gobi_rlatch_lp1 | 2 | 450 | +2.193 | +1.381 | 444 | +2.024 | +1.175 | +0.511 (over 0.4) |
| gobi_tislatch_lp1 | 0.75 | 191 | +0.297 | -0.361 | 191 | +0.222 | -0.346 | +0.294 |
| gobi_tislatch_lp1 | 1 | 249 | +0.470 | -0.439 | 249 | +0.346 | -0.466 | +0.377 |
| gobi_tislatch_lp1 | 1.5 | 365 | +0.882 | +0.522 | 364 | +0.671 | -0.649 | +0.537 (over 0.4) |
| gobi_tislatch_lp1 | 2 | 480 | +1.314 | +0.976 | 479 | +1.039 | -0.818 | +0.693 (over 0.4) |
<!-- end generated: study_scales -->

### The pairs

The study compares only latches whose every HBT keeps VBC <= 0.4 V at ss (design review
R17), since a saturated tracking pair flatters its delay and stores charge that the VBIC
model carries poorly. The page reads this from each latch's run at scale 1, its own bias.

<!-- generated: study_qualify by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_LATCH --corner tt` and `... --corner ss` (LATCH: rlatch, tislatch, rlatch_lp, tislatch_lp), run.log and post.log; do not edit down to the end mark -->
| latch | largest VBC at ss, scale 1 (V) | HBT | compared |
|---|---|---|---|
| gobi_rlatch_1 | +0.269 | xdut.xt1_xq1 | yes |
| gobi_tislatch_1 | +0.424 | xdut.xd2 | no |
| gobi_rlatch_lp1 | +0.255 | xdut.xqt | yes |
| gobi_tislatch_lp1 | +0.377 | xdut.xd1 | yes |
<!-- end generated: study_qualify -->

Pair (a) is the paper's current ratio and pair (b) equal current and equal load. The fast
pair is shown with its current ratio beside it and is never the comparison on its own. A
pair is compared only where the last column says yes. The current ratio is the TIS-latch's
VEE pin current over the R-latch's, at scale 1.

<!-- generated: study_pairs by `python3 -m gobi_slice.study_page` from `signoff sim signoff/gobi.toml study_LATCH --corner tt` and `... --corner ss` (LATCH: rlatch, tislatch, rlatch_lp, tislatch_lp), run.log and post.log; do not edit down to the end mark -->
| pair | corner | current ratio | TIS-latch at 0 | TIS-latch least | R-latch at 0 | R-latch least | compared |
|---|---|---|---|---|---|---|---|
| (a) the paper's current ratio: gobi_tislatch_lp1 / gobi_rlatch_1 | tt | 0.74 | +0.470 | -0.439 | +1.363 | +0.950 | yes |
| (a) the paper's current ratio: gobi_tislatch_lp1 / gobi_rlatch_1 | ss | 0.77 | +0.346 | -0.466 | +1.255 | +0.822 | yes |
| (b) equal current and load: gobi_tislatch_lp1 / gobi_rlatch_lp1 | tt | 1.00 | +0.470 | -0.439 | +1.142 | +0.757 | yes |
| (b) equal current and load: gobi_tislatch_lp1 / gobi_rlatch_lp1 | ss | 1.02 | +0.346 | -0.466 | +1.013 | +0.667 | yes |
| fast pair: gobi_tislatch_1 / gobi_rlatch_1 | tt | 2.91 | +1.074 | +0.847 | +1.363 | +0.950 | no: gobi_tislatch_1 VBC +0.42 V at ss |
| fast pair: gobi_tislatch_1 / gobi_rlatch_1 | ss | 2.98 | +0.987 | +0.863 | +1.255 | +0.822 | no: gobi_tislatch_1 VBC +0.42 V at ss |
<!-- end generated: study_pairs -->

## Runs

Every table is written by `make` (rule `build/docs/study.md`, `python3 -m
gobi_slice.study_page`). The RC figures are closed forms and the ideal latch is one
ngspice run with one thread. The study tables read the eight runs of `study.mk`, `signoff
sim signoff/gobi.toml study_LATCH --corner tt` and `--corner ss` into
`build/sim/study_LATCH.CORNER`. The three tables of the drawn R-latches read the runs
`signoff sim signoff/gobi.toml study_rc --corner tt --out build/sim/study_rc.tt` (and
`study_rc_lp`, and ss), which `study_rc.mk` makes. Each run uses one ngspice thread on the
drawn cells, so the page is the same on every run and signoff's `rebuilt` check compares
docs/study.md with the page just built. A redrawn latch changes its rows when the page is
made again. No `[[spec]]` row reads the study's figures, so `signoff run` does not run
these benches (it notes them as not run). The tests' figures in Section 3 are the
expected values written in `tests/test_study.py`, `tests/test_study_post.py` and
`tests/test_study_rc.py`, which `make check` runs. The
command lines that the page shows by hand:

- `python3 -m gobi_slice.study rc --c 20f --v-lsb 30m --v-k 70m --t-clk 78p --i1 300u --r 1.1k`
  prints the first table's figures for R = 1.1 kOhm;
- `ngspice -b ideal_latch.sp` in a copy of tests/cases/study/, then `python3 -m
  gobi_slice.study assess --raw ideal_latch.raw --node q --node-n q_n --f-clk 10g --n 16
  --m 7 --t-rise 100p --v-s 0.3 --offset-count 5` prints the second table.

## Not run yet

- The TIS-latches' output node has no capacitance to report in this form: its
  differential admittance at 1 GHz has a negative imaginary part (the TIS output is
  inductive), so no C of theirs is printed.
- The ramp through an ideal ladder into the extracted column (bubble count) is not done.
- No plot of the study is drawn; its figures are the tables of Section 4.
