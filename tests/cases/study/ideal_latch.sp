* gobi_slice.study test: an ideal behavioural latch under coherent sampling (no kit models).
* Clock 10 GHz (T_clk = 100 ps), N = 16, M = 7: f_sig = 7/16 x 10 GHz = 4.375 GHz, T_sim = 1.6 ns.
* CK rises (crosses 0.5 V) at 100 ps + k x 100 ps and falls at 150 ps + k x 100 ps (5 ps edges).
* Track while CK is high: S1 closes (vt = 0.5 V), Chold follows the sine (1 Ohm x 10 fF);
* latch while CK is low: S1 opens and Chold holds. Output pair: q - q_n = 0.3 V x sgn(v(hold)),
* so in every latching phase the stored value is +-0.3 V, the sign of the sine at the CK fall.
* The sine's phase at the first counted CK fall (150 ps) is 4.375 GHz x 150 ps + 135/360 = 1.03125
* cycles, i.e. 0.5/16 past a zero crossing: sample k sits at phase 0.5/16 + 7k/16, no sample at
* a zero crossing, and the reordered samples are + for the first 8 and - for the last 8 (the
* pattern itself, not rotated). Output nodes qi, qi_n are the same pair inverted (q_n, q).
.option seed=1
Vin in 0 sin(0 0.25 4.375g 0 0 135)
Vck ck 0 pulse(0 1 97.5p 5p 5p 45p 100p)
S1 in hold ck 0 swtrack
.model swtrack sw vt=0.5 vh=0 ron=1 roff=1e12
Chold hold 0 10f
Bq q 0 v = 1.0 + 0.15*sgn(v(hold))
Bqn q_n 0 v = 1.0 - 0.15*sgn(v(hold))
Bqi qi 0 v = 1.0 - 0.15*sgn(v(hold))
Bqin qi_n 0 v = 1.0 + 0.15*sgn(v(hold))
.control
set num_threads=1
tran 1p 1.75n 0 1p
write ideal_latch.raw
.endc
.end
