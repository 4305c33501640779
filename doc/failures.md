# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from
`signoff sim signoff/huia_front.toml BENCH --corner CORNER` or from the block benches used
while each block was drawn.

## T/R switch

**TX to ANT loss of 0.81 dB at tt with a 100 um Mtx, against 0.7 dB planned.**
The loopback divider R1 + R2 (about 1.4 kohm) loads TX in every mode and costs about
0.15 dB, which the loss budget did not count. Mtx was widened to 130 um, giving 0.70 dB at
tt and 0.86 dB at ss_hot.

## LNA core

**Follower gain of 0.71.** RX coupled through the sink's Cgd into the undecoupled IBUF
node, and the sink's gm turned that into extra load. A 1.35 pF MIM on IBUF brings the
follower to about 0.87.

**Gyrator with negative loss.** The first gm2 was a pMOS stage into an nMOS mirror. The
mirror and cascode poles added phase lag, so the gyrator's conductance went negative: the
peak gain climbed with the code to 18 dB and S11 fell to -7.9 dB, the hazard of finding DR-2
arising from parasitic phase instead of a deliberate cancellation. The mirror also tripled
gm2's noise. gm2 is now a source-coupled pair, whose conductance on the tank stays between
-0.15 and +0.3 mS.

**Tank loss from gm1's output conductance.** Without a cascode, gm1's gds (about 0.9 mS)
appeared on the tank as g2·C1/C2, about 1.5 mS, and the gain was about 11 dB. gm1 now has a
cascode.

**gm2 pair imbalance.** At L = 0.13 um, DIBL split the pair's current 75/46 uA. The pair is
now at L = 0.2 um (320/207 uA).

**Gyrator reference port too high.** A level shift on the reference string put IGYR at 0.82
to 1.0 V, leaving the bias cell's pMOS output 0.09 V at ss_cold. The cascode gate now has a
20 uA branch of its own from VDD.

**Reference noise on gm1.** The reference diode's noise reached gm1 and the tail, adding
about 0.2 to the noise factor. VREF is now decoupled by a MIM.

**Driving the X-node load as part of gm1 (tried, reverted).** Reusing the load's current
raised f0 by about 15 %, but its Cgd fed X back to the tank as a loss of 0.4 to 2.3 mS and
cost about 2 dB of gain. It would need a pMOS cascode, which has no headroom at 1.08 V.

**Noise figure above the budget (open).** The core alone reaches 8.3 dB at tt against the
6.5 dB planned. The input stage (CG, drain feed and source resistor) adds about 2.6 to the
noise factor and the gyrator about 2.5. The plan's gyrator term, 4γ·Rs·(gm2 + (ω0·C1)²/gm1),
leaves out the X-node load device, the largest gyrator source. This needs a change of
architecture, and the row stays in `signoff/pending`.

**Follower sink at the edge at 1.08 V.** With the gate divider at 0.82·VDD, RX sat at 0.26 V
at ss_hot and MS had only 14 mV over its Vdsat (50 mV at ff_hot). RBT and RBB now put the
gate at 0.89·VDD with about the same parallel resistance, which gives MS 53 mV at ss_hot and
82 mV at ff_hot (`signoff sim signoff/huia_front.toml rx_ac --corner ss_hot,ss_cold,ff_hot --samples 0`).

## Bias cell

**Replica amplifier latched to a rail.** Its inputs were swapped, which made the loop
positive. The inputs were exchanged.

**12 % error in the CG current at ff_cold.** The one-stage amplifier's output sat high, so
one input device went into triode. A second stage, MN2, matched to MLA's current density,
brings the error under 1 mV.

**Slow start after a fast ramp.** With the 10 ns ramp the start-up latch powered up in its
running state, and the cell took 1.95 us to start at ss_cold. CS and CQ now set the latch's
power-up state, and the cell starts within 18 ns.

**A cut start-up branch is not seen.** With K = 4 the beta multiplier's loop gain near zero
current is above one, so the core starts from leakage at every corner and ramp, and a
start-up device with its gate tied off changes no figure. The cell is left as it is, and the
planted fault is a start-up device that clamps NB instead of feeding it.

**CG current and interface.** The replica was first sized for 40 fingers and a 130 ohm source
resistor, while the CG stage was built with 80 fingers and 190 ohm, so the tank's DC level sat
low at ss_cold. RV and RR are now 80 × 190 ohm and VR is 0.19·VDD, which sets the CG current to
about 1.2 mA at tt.

**Bias outputs out of headroom at 1.08 V.** The PB mirror's devices were 4 um long-channel
pMOS with a Vdsat of 0.36 V at ss_hot. M2 sat 29 mV (ss_hot) and 35 mV (ff_hot) into triode
and held the core current under its constant-gm value, MT was 71 mV into triode, and M5 had
0.16 V across it with the IGYR node at 0.92 V, so the gyrator got 14.6 uA at ss_hot instead
of about 20 uA. MA was 20 mV from triode at ff_hot. The PB mirror is now 24 um (MT 12 um and
MQ 6 um, at the old ratios), and MLA, MLB and MN2 are twice as wide, so M2, MT and MA keep
0.06 to 0.35 V over Vdsat at 1.08 V (`signoff sim signoff/huia_front.toml rx_ac --corner
ss_hot,ss_cold,ff_hot --samples 0`). Once M2 is saturated the core current reaches its
constant-gm value at the hot corners (25.3 uA at ss_hot and 35.6 uA at ff_hot, against
21.2 uA at tt), and through IGM that dropped the tank to 0.44 V at ff_hot, which put the gm2
pair's MB into triode there with 1 uA (a scratch copy of the rx_ac deck with the cells
edited). Two outputs now draw on PV, the ICG mirror, whose current holds over temperature
and follows the rppd: M5 takes all of IGYR from PV (50 to 139 mV over Vdsat at 1.08 V), and
M9 takes 30 % of IGM next to M8.
With half of IGM from PV the tank sat 0.07 V higher at ff_hot, but the noise figure there
rose 0.17 dB because gm_c lost current, so the share is 30 % (the noise figures are in the
gyrator section). MPR is unchanged. It feeds the replica CG finger, whose gate sits at
0.98 V at ss_hot, and no current source from VDD has room under that, so it stays 91 mV
into triode at ss_hot and 34 and 44 mV at ss_cold and ff_hot.

## Detector

**Readout gain far too low.** With the detector gates at VDD, the readout pair had only 0.06 V
across it and a gain of 3.6. Wider pMOS loads and the gates at 0.9·VDD fixed it.

**Too little swing at ss_hot.** The coupling capacitor was raised to 0.15 pF, the readout
gained ×4 mirrors, and DET's load is now 71 kohm with the pad.

**Operating point lost at ss_cold.** With EN low the detector's pair sources, readout tail,
mirror nodes and pMOS diodes were held only by subthreshold leakage, which all but vanishes
at -40 C on the slow corner. Newton's method then failed and ngspice fell back to a
transient operating point, which never finished in the benches with the logic. Every such
node now has a small switch that holds it while EN is low (MVT, MVBD, MSPD, MSRD, MTOD, MNMD,
MPU1, MPU2), and the operating point converges directly at every corner.

**Reported gain moves with temperature (open).** The DET change goes as
I_readout·R_L/(n²·UT²). Cancelling it needs a readout current rising as T², but the
constant-gm current rises only about as T^1.1 in this kit (16.6, 21.3 and 28.2 uA at -40, 27
and 105 C at tt), and n² adds to the slope because the pair's body sits at VSS. On the
det_law bench, with a fixed 13.5 mV tone at RX, the DET change against tt is -2.3 dB at
ff_hot, -1.5 dB at ss_hot, +1.4 dB at ff_cold and +1.4 dB at ss_cold. We looked at building
the readout tail from the constant-gm current and a local weak-inversion PTAT current
(ΔVGS of an 8:1 pair, 62, 77 and 96 mV at -40, 27 and 105 C) through a translinear loop.
Every product of the two, I_cgm^a·I_PTAT^(1-a), rises only as T^(1+0.1·a), so no mix of them
reaches T². The square law compares the tone with UT, so a flat voltage is needed
somewhere: I_PTAT²/I_flat with I_flat from a weak-inversion reference (VGS plus 2.8·ΔVGS is
within 3 mV of 476 mV from -40 to 105 C at tt). That is a reference of its own, with start-up
and its own process spread, and it is not built yet.

**Temperature law, three attempts on SPICE prototypes (open).** Each attempt was a copy of
the detector and bias_cgm netlists with the change, run on the det_law bench's circuit with a
fixed 13.5 mV tone at RX at the five corners (plain ngspice on the decks that `signoff sim
signoff/huia_front.toml det_law --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0` writes,
with the cell netlists edited; the prototypes are not in the project). The committed
detector gives a DET change of 8.04 mV at tt, and against it -1.48 dB at ss_hot, +1.52 dB at
ss_cold, -2.55 dB at ff_hot and +1.30 dB at ff_cold. Of that, the pair's source shift
(0.359, 0.297, 0.556, 0.238 and 0.423 mV) follows a²/(8·n²·UT), and the readout tail falls to
8 uA at ss_cold, where IDET is 12 uA and MTO has 0.22 V across it.
1. A weak-inversion PTAT core (8:1, rppd, its own start-up) and a stacked nMOS translinear loop
   with each body on its source, so that the readout tail is I_PTAT²/I_flat, with I_flat a
   new copy of ICG (0.19·VDD/RV) from bias_cgm: -0.58, +0.24, -1.56 and +0.62 dB (ss_hot,
   ss_cold, ff_hot, ff_cold). The loop's nMOS at L = 2 um have a VGS of only 56 mV at ff_hot,
   so the diodes' VDS falls under 4·UT, and the loop's VDS range from 0.06 to 0.6 V; the
   tail came out 6.9 to 14.6 times I_PTAT²/I_flat over the corners instead of a constant.
2. The same with a pMOS loop (VSG of 0.3 to 0.45 V keeps the diodes' VDS up) and the PTAT core's
   diode cascoded to the other device's VDS: -0.95, +0.59, -1.45 and +1.11 dB. The tail moved
   1.26, 0.39, 2.38 and 0.89 times tt's against about 1.58, 0.62, 1.93 and 0.61 wanted: the
   PTAT current is still skewed by process (+9 % at ff_hot and -6 % at ss_cold against T/R),
   the error is squared, and the loop's pMOS are in moderate inversion at 1 uA and W/L = 20.
3. The readout itself, driven by an ideal tail current and a 0.5 mV offset on one gate: its DC
   gain grows only about as I^0.5 to I^0.66 (at tt 7.5 V/V at 2 uA, 16.3 at 8 uA, 26.6 at
   30 uA). The nMOS output mirror MNO has an Early voltage of about 1.6 V even at L = 2 um
   (4.9 uS at 8 uA against the load's 2.9 uS), so the load falls as the current rises. A
   wider pair (W/L = 80), ratio-1 mirrors at L = 2 um and a 345 kohm load on DO still gave
   about I^0.6. No tail-current law can flatten the DET change while the output stage is this
   nonlinear in its current. With MNO cascoded (and the PTAT core and loop left on while EN is
   low, so that DET's power-up does not wait for them) the gain rose faster than the current
   instead, because DO's level is then set by the small difference of the two ×3 mirrors'
   currents in 115 kohm: at tt it moved DET from 0.63 to 1.05 V as the tail went from 2 to
   30 uA, and at ss_cold the output stage left saturation above 8 uA.
What is left to build: a readout that is linear in its tail current (cascoded output mirrors,
or a resistive differential load), a PTAT core that follows T/R within about 2 %, and a flat
I_flat (the ICG path carries VDD, which alone costs ±0.4 dB over the supply range).

**det_law's settling figure failed at ff_hot.** After the headroom pass the bias cell's
current reaches its intended value at the hot corners, and at ff_hot DET had settled within
the 30 ns after the tone's start at which the bench took its one point: the point sat 2 uV
above the settled level and the logarithm of a negative ratio stopped the run. The bench now
reports the time in which DET makes 63 % of its change (tt 19.9 ns, ss_hot 24.8, ss_cold 34.1,
ff_hot 15.7, ff_cold 16.0 ns, `signoff sim signoff/huia_front.toml det_law --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`).

**Detector tracking at one mismatch sample (open).** In the CI run of commit 6230e84 tt
sample 9 gave 2.35 dB against 2 dB, with DET at 573 mV with the loopback off against 637 to
944 mV in the other samples and a change of 9.4 mV at 14.5 dB of gain. The ×3 output mirrors
set DO's level by the difference of their currents, so their mismatch moves DO, and the nMOS
output MNO (Early voltage about 1.6 V) then takes gain off the readout. The headroom pass and
the new loopback deck both came after the run where the worst sample gave 0.87 dB. Not mended.

**Temperature law and mismatch, a fourth attempt on a SPICE prototype (open).** We built a
new readout on the det_law circuit (plain ngspice on the decks that `signoff sim
signoff/huia_front.toml det_law --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` writes, with the
detector's netlist replaced; the prototype is not in the project). A local PTAT cell (a pMOS
pair at 8:1 in weak inversion over 108 kohm of rhigh, a cascoded nMOS mirror and its own
start-up) sets a cascoded 10 uA readout tail. The output mirrors are ratio 1, with L = 4 on the
nMOS, into 180 kohm on DO. The pairs grew to W/L 16 with 0.3 pF coupling, and VB moved to
0.82·VDD. rhigh falls by 2300 ppm/K, so the tail rises faster than T.
- det_law against tt: -1.07 dB at ss_hot, +0.33 at ss_cold, -0.73 at ff_hot and +1.35 at
  ff_cold, against -1.48, +1.54, -2.71 and +1.27 for the committed detector. The supply moves
  it by 0.16 dB. Across 16 mismatch samples at tt it stays within -0.38 to +0.24 dB, with DET
  at 715 to 817 mV with the tone off. The committed detector gives -2.90 to +0.45 dB and 571 to
  1005 mV on the same seeds.
- The cell's current follows T/R within 2 %. What is left of the slope is the n³·UT in the
  law: the readout's gm is I/(n·UT) and the pair's shift a²/(8·n²·UT). Above about 5 uA in a
  W/L 80 pair the gain grows slower than the tail, so more current for swing steepened the law
  again (-0.88 and +0.90 dB at 105 and -40 C at tt, against -0.70 and +0.73).
- In the loopback bench (`signoff sim signoff/huia_front.toml loopback --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot` with the prototype in build/netlist) the tracking against tt
  came out -2.02 dB at ss_hot, -0.99 at ff_hot and +2.29 at ff_cold. The loopback's difference
  from det_law grew from -0.38 and +0.47 dB to -0.95 and +0.94 dB at ss_hot and ff_cold, which
  we have not explained. At ss_cold DET had not finished powering up at the off read. It rose to
  825 mV at 700 ns and was still falling 0.5 mV/ns, because MTO's 240 um² gate on NQN and
  MQ2's 160 um² gate on NQP are slow to charge.
- Not adopted. A readout built on this would need smaller PTAT devices for a fast power-up,
  and the loopback's extra difference would have to be run down first.

**Mismatch at DO, two more attempts (open).** Both keep the committed readout and run on the
det_law circuit as above.
1. MT1 and MT2 at 2/5 um instead of 0.4/1 um left the worst det_law sample at -2.90 dB, with DO
   at 0.17 V. The output mirrors and the readout pair at twice the length and width (the same
   W/L, four times the area) brought 15 of 16 samples within -0.24 to +0.14 dB. The sixteenth
   sat at DO = 0.75 V, where the pad follower clips (-1.23 dB), and ff_hot fell to -2.85 dB,
   because the longer devices raise DO and make the readout's gain follow its current more
   closely.
2. The same with DO brought back down, once by a lower divider (DO at 0.41 V at tt) and once by
   MNO 5 % wider (0.40 V), each run only at tt, ff_hot and the sample with the highest DO. The high sample still sat at 0.67 V with its law at 2.94 to 2.96 dB
   for 3 dB of drive, so the follower still compressed, and ff_hot fell further, to -2.89 and
   -3.13 dB.
Neither was adopted. A window of ±0.2 V at DO needs either a readout with less offset per
gain, as in the fourth attempt, or a pad stage with more headroom above DO.

**The trim search sees another chip in a mismatch sample (mended in the third cut).** The loopback bench picks
the code on its logic-free copy of the chain. In a mismatch run that copy gets its own draw, so
the code is picked on another chip than the one that is measured. At tt sample 9 of the CI run
of 6230e84 the copy's gain was 13.48 dB, and the measured chain gave 14.52 dB at that code. The
tracking figure still compares the measured chain's DET change with that chain's own gain, so
it stands. The picked code is not always the measured chain's best, though. The search now
runs on the measured chain (section "Trim search on the measured chain").

**DET too slow for a short loopback bench.** The rppd divider on the pad gave a time
constant of 33 to 47 ns with the 1 pF pad, so the bench waited 250 ns with the TX tone on.
The divider now sits on an inner node (DO, about 60 fF) and a pMOS source follower with its
own well on its source (MF, 8 uA) drives the pad. On the det_law bench DET settles within
30 ns at ff_hot and with an apparent time constant of 13 ns at tt and 28 ns at ss_cold,
where the slowest node is inside the readout. The follower costs about 5 % of the swing,
and the output mirrors went from ×4 to ×3 to pay for its current.

**DET read before it had powered up at ss_cold.** With the faster DET the loopback bench's
timeline was cut to read DET 180 ns after TEST_OFF's enable, which passed at the corners
where it was run. At ss_cold DET's power-up from the disabled state is slew limited: it
took about 380 ns to come within 2 mV of its level, so the loopback-off read came 290 mV low
and the bench reported a DET change of 292.8 mV and a tracking error of 15.3 dB
(`signoff sim signoff/huia_front.toml loopback --corner ss_cold --samples 0`). The bench now
reads DET off from 720 to 740 ns and on from 980 to 1000 ns, 410 ns after the enable and
180 ns after TEST_ON, which gave 0.99 dB at ss_cold with the earlier scale constant, and
the scale constant was renewed with `make detector-scale` on the new timeline.

**DET change below 3 mV at ff_hot (mended by the second-cut chain).** With the output mirrors at ×3 and 100 kohm on
DO the change at ff_hot was 2.73 mV in the loopback bench, and with 115 kohm it is 2.92 mV
against the 3 mV row (the first cut gave 2.99 mV). The same temperature law that costs the
tracking costs the swing here. About 125 kohm on DO would clear the row at the first
cut's gain, at the price of a slower DO. With the second cut's LNA the chain's gain at ff_hot
is 10.2 dB, and the change is 3.50 mV there in the CI run of commit 62a90ca.

## Whole chain

**Loopback bench still near 7 minutes.** Cutting the timeline from 1035 to 680 ns, and the
time with the TX tone on from 355 to 210 ns, took the run at ff_hot only from about 7.5 to
7.1 minutes. A later profile with ngspice's `rusage` at tt and ss_cold found where the time
went. Three quarters of it was in the TX tone, where the steps are about 17 ps and one step
in four is rejected. The default sparse solver spent 258 s of the 648 s transient factoring
the matrix at ss_cold, against 25 s at tt. The unpowered copy of the chain for the trim
search was still evaluated at every step. In the search's operating points the copy alone
took 0.65 ms an iteration against 3.5 ms for the whole circuit, so the logic with its drivers
takes more than half of every iteration. The deck now uses KLU and runs the trim search with the copy alone and the
transient without it, through an `.if` on a parameter that the control block clears before
its last reset. It reads DET off 5 ns after the TX tone starts and DET on 180 ns after
TEST_ON, so the tone runs for 227 ns instead of 290. KLU alone took the ss_cold run from 654
to 294 s with every figure within 0.002 dB and 0.002 mV.

Removing the copy took its gate load off the TUNE nets that it shared with the chain. At
ss_cold the gain fell 0.012 dB and DET on 0.03 mV, while the tracking figure moved by less
than 0.001 dB. Looser transient settings were tried and not kept. At trtol 4 the gain fell
0.02 dB at tt and DET on 0.05 mV at ff_cold, trtol 16 took 0.16 dB off the gain, reltol 1e-3
saved no iterations, and trap damping (xmu 0.49) took 0.09 dB off the gain. The loopback run
now takes 280 to 310 s at the five corners (`signoff sim signoff/huia_front.toml loopback
--corner CORNER --samples 0`, two runs at a time on a shared machine), so ss_cold, ss_hot and
ff_cold remain slightly over the 5 minutes allowed a bench.
Two changes then brought it under. The RX tone runs 22 ns instead of 45 ns, and the second
DET read starts 150 ns after TEST_ON instead of 180 ns, where DET is within 0.03 mV of its
settled level at every corner. With them a corner takes 206 to 253 s in the CI run of commit
fe0accf, with eight runs at a time. trtol 3 was tried as well. It was no faster, and it took
0.02 dB off the gain, so it was not kept.

**Trim search in the logic's reset state picked the wrong code.** The first rx_tran deck
searched the code at its operating point, where reset holds ISOLATE, on the assumption that
the switch's leakage into RXS scales every code alike. It picked code 3 where the RX-mode
search picks 4, and the transient gain came out 9.1 dB. The search now runs on a logic-free
copy of the RF chain in the same deck, held in RX by kit buffers and unpowered during the
transient.

**Gear integration damps the tone.** With the kit's `method=gear`, rx_tran read 9.1 dB at
50 ps steps and 12.1 dB at 25 ps, against 12.8 dB from AC at the same code. Gear's numerical
damping takes amplitude off a 2.45 GHz tone at these steps. The transient RF benches use
trapezoidal integration with a tight truncation error, which reads within 0.2 dB of AC.

**The loopback bench ran for 11 minutes.** Its first timeline kept the TX tone on from the
move into TEST_OFF, so the whole power-up of the detector (about 300 ns) ran at RF steps. The
TX tone now starts once DET has settled from power-up, which the tester's sequence allows,
and the bench ran in about 5 minutes until its DET read was moved later (below).

**DET read before it had settled.** The loopback bench first read DET 110 to 130 ns after
TEST_ON. DET settles there with a time constant of 33 to 47 ns over the corners, so the
reading fell 0.15 dB (ff_cold) to 0.5 dB (ss_cold) short of the settled change, and the
corner-to-corner part of that error moved the tracking figure by up to 0.27 dB, at ff_cold
towards the limit. The bench now reads 250 ns after TEST_ON, within 0.5 % of the final
change, and takes about 7.5 minutes at one corner, over the 5 minutes allowed a bench; that
stays open in `signoff/pending`.

## LNA input stage, second cut

Figures in this section come from `signoff sim signoff/huia_front.toml lna_input_block --corner CORNER --samples 0`.

**Sink and transconductors in triode.** The first drawing had the CG's sink at L = 0.3 um and
its gate-to-source follower MF at L = 0.13 um, whose threshold sat 110 mV above the sink's.
The CG source came to 0.19 V with the sink's Vdsat at 0.245 V, so the sink carried 1.63 mA
instead of 2 mA. The cascode gate sat only 0.2 V above the gm devices' gates, leaving gm_t
and gm_c 33 mV into triode. The sink, its diode and the replica are now at L = 0.2 um,
MF is a 40 um device at the sink's length, and RLS is 15 kohm. At tt the sink keeps 90 mV and
gm_t and gm_c 67 mV above Vdsat.

**Input real part of 60 to 70 ohm against 44 ohm.** At 2 mA the CG at L = 0.13 um reaches
only 23 mS (gm/I of 12) with an output resistance of about 530 ohm, so
(R_D + ro)/(1 + (gm + gmb)·ro) is about 52 ohm, and the 0.35 pF on the CG source behind Cin
raises the parallel resistance seen at RXS further. Widening the CG from 120 to 160 um left it
at 67.8 ohm. Raising Cin from 6 to 9.6 pF and ICG by 12 % gave 59.9 ohm at tt and 70 ohm at
ss_hot. The row stays unmet. A longer CG raises ro but adds gate capacitance at the input,
which is already over its budget.

**A larger sink, a lower R_D and a smaller Cin (tried, reverted).** To lower the input's
real part, the sink was widened from 60 to 78 fingers with its degeneration scaled, R_D
lowered from 225 to 173 ohm with gm_t widened from 24 to 32 um to keep the cancellation, and
Cin cut from 80 to 60 um square. With VGCG unchanged the CG's current barely rose, and the
larger sink's drain added capacitance: at tt the input went from 62.4 ohm and 0.958 pF to
58.4 ohm and 1.053 pF at ANT, S11 from -8.04 to -7.74 dB and NF from 7.87 to 8.25 dB
(`signoff sim signoff/huia_front.toml rx_ac rx_noise --corner tt,ss_hot --samples 0`). The
real part needs more CG transconductance at the same capacitance, which this stage at
L = 0.13 um does not give at 2 mA.

**More CG current with a lower R_D (tried, reverted).** ICG was raised by a quarter (RV
from 11.5 to 9.2 um of rppd) so the CG runs at about 2.4 mA, R_D was lowered from 225 to
200 ohm to keep its drop, and gm_t widened from 24 to 28 um to keep the cancellation. At tt
the input went from 62.4 ohm and 0.957 pF to 57.1 ohm and 0.986 pF, S11 from -8.04 to
-8.31 dB, and at ss_hot from -7.46 to -7.89 dB, but the gain at ff_hot fell from 10.21 to
9.70 dB, under the 10 dB row, because the tank's DC level dropped with the extra drive
(`signoff sim signoff/huia_front.toml rx_ac rx_noise --corner tt,ss_hot,ff_hot --samples 0`).
The CG's gm rises only as the square root of its current here, while the capacitance of the
wider sink grows with it, so S11 stays unmet.

**Input capacitance of 1.0 to 1.09 pF against 0.85 pF.** At tt the CG source carries the CG's
Cgs and junction (151 fF), gm_c's Cgs (84 fF), the sink's drain (41 fF), Cin's bottom plate
through the substrate (about 60 fF) and 40 fF of wiring, on top of the 0.39 pF of the pad and
the switch, and the series reactance of Cin adds to what is seen at RXS. This is unmet.

**IGM source and ICG replica out of headroom at 1.08 V.** With the cascode gate lifted above
the gm devices' gates by IGM through a 15 kohm rppd, IGM's pMOS source (Vdsat about 0.36 V,
set by the core mirror) had 0.2 V left at ss_hot and delivered 17 uA instead of 20 uA, so
gm_c fell to 14.4 mS and the block's noise factor rose to 7.1 (9.1 dB) at ss_hot. The cascode
gate now comes from VGCG through an RC, and IGM feeds its diode directly. The block's noise
factor at ss_hot fell to 5.5. The replica's pMOS source MPR, feeding a CG finger whose gate
sits near 0.98 V, is still 91 mV into triode at ss_hot after the ICG mirrors were widened
from 4 to 36 um. It delivers about 65 % of ICG there, so VGCG and the CG source sit about
30 mV lower than intended, which the sink's margin absorbs (74 mV at ss_hot).

**Wider gm_c.** gm_c at 140 um and 2 mA lowered the block's NF at tt from 7.6 to 7.3 dB but
raised the input capacitance by 50 fF and left gm_t and gm_c 45 mV above Vdsat, so it was
taken back to 108 um.

**Cascode out of saturation at ff_hot.** The constant-gm currents rise about 40 % at ff_hot
with the low-side rppd, so gm_t and gm_c carry 3 mA and the 220 ohm tank feed drops the tank
to 0.47 V. The cascode is then 76 mV into triode. A 200 ohm feed brings ss_hot to 51 mV of
margin but does not mend ff_hot, which is unmet. Biasing gm_t and gm_c from a current that
holds I·R instead of gm would keep the feed's drop, at the cost of their gm over corners.

## LNA input stage, third cut

gm_c and gm_t are npn13G2 HBTs in this cut. The figures below come from
`signoff sim signoff/huia_front.toml BENCH --corner CORNER` runs made while the stage was
designed, with IGM driven by a behavioural PTAT source of 100 uA at 27 C in a scratch copy of
the bench, because the bias cell's HBT core was being built at the same time. The whole
chain's figures for the merged design are in the README.

**VCE of 0.37 V with a plain swap.** gm_c at Nx = 10 and gm_t at Nx = 3 under the old
cascode left the collectors at 0.37 V, below the model's 0.4 V floor, and the gain came to
19.8 dB. The cascode MCS now sits in its own p-well at 120 um with its gate at 0.98·VDD, and
the HBTs keep 0.41 V or more at every corner.

**A wider CG did not lower the real part.** The quarter more gm of the plan (200 and 280 um
against 160 um) moved the input only from 52.6 to 52.3 ohm and added up to 0.1 pF. The real
part was set by the CG gate's swing on the 2 pF VGCG capacitor, worth about 7 ohm, and by
Cin's series reactance. CD is now 10 pF and Cin 18 pF (110 um), which gave 48 ohm at tt.
The CG stays at 160 um.

**The CG's current fully from the constant-gm cell (tried, dropped).** From PB alone the CG
drew 3.55 mA at ff_hot and went 18 mV into triode. The CG current now comes half from PV
(VDD over rppd) and half from PB. Mixes of 30, 50 and 70 % from PB all left the real part
between about 42 ohm (ff_cold) and 58 ohm (ss_cold), so the 45 to 58 ohm window of the plan
is missed at ff_cold at RXS by every mix. S11 is met all the same.

**A larger gm_c (tried, dropped).** gm_c at 15 emitters and 1.5 mA brought its noise line
from 1.0 to 0.63, but added 0.09 pF at RXS, which S11 cannot take.

**HBT mirror mismatch of 11 % against 2 %.** The kit's HBT mismatch model draws each
instance's emitter area with 10 % sigma whatever its Nx, so no emitter ratio can make the
diode-to-gm_c mirror match to 2 %. 150 mV of emitter degeneration brought gm_c's current to
2.4 % sigma, but left VCE at 0.20 V at ss_hot and 1.08 V and lifted IGM to 0.98 V at
ss_cold. 55 mV gave 4 % with VCE at 0.37 V. Both were dropped, and gm_c's current spreads
0.78 to 1.19 mA over the 16 samples at tt. The sink's diode MSD went from one finger to four
with 440 ohm under it, which took the sink's sigma from 4.8 % to 3.0 %.

**Tank feed against the tank's 3 dB points.** A 137 ohm feed gave 15.5 dB but a Q of 0.68,
and in one mismatch sample rx_ac found no 3 dB points inside its 6 GHz sweep, which voided
the run. The feed is 150 ohm and rx_ac's tank sweep now runs to 10 GHz.

**Cascode margin at ff_hot.** With gm_t at 0.45 mA MCS has 35 mV over Vdsat at ff_hot and
1.08 V. A 142 ohm feed restored 50 mV but lost a mismatch sample's tank, and a wider MCS did
not help, because the margin is about Vth less the feed's drop. It stays in the headroom row.

**LNA P1dB at ss_cold under -30 dBm (stretch row, open).** Three attempts were run on the
lna_p1db bench with the input stage's final sizes around them. With gm_t at Nx = 7 and no
emitter resistor, ss_cold gave -30.71 dBm and ff_cold no value, because gm_t expanded by 1 dB
and the sweep to -14 dBm never reached a 1 dB compression point. gm_t at Nx = 5 over an
unbypassed 25 ohm gave -31.15 dBm at ss_cold and still no point at ff_cold, since its current
fell to 0.37 mA and gm·RE was only 0.34. gm_t at Nx = 7 over 30 ohm (gm·RE about 0.5, near the
third-order null) gave -20.6 dBm at ff_cold and -31.4 dBm at ss_cold while the stage was designed, and
-30.64 dBm at ss_cold in the CI run of commit 86990a5, against -29.9 dBm in the second cut. It
is kept, because a bench that gives no value fails. The gain at ss_cold is 16.9 dB against
14.0 dB in the second cut, so the tank swings more for the same input.

## T/R switch, third cut

**Mrxsh narrower than 25 um.** At 20 um the loopback leakage with Mlb off fell to 39.2 dB at
ss_hot against the 40 dB budget, and at 10 um to 36.5 dB, for only 3.5 fF less at the input.
Mrxsh is 25 um. Mtx at 110 um and Mlb at 50 um took 9 and 18 to 22 fF off the input, about
half of what the plan expected.

**A narrower Mlb moved the tracking at the hot corners.** Mlb at 50 um raised the loopback
source from 49 to 55 ohm at tt and 64 ohm at ss_hot. With the second-cut detector the
tracking error moved by 0.14 dB at ss_hot and 0.15 dB at ff_hot, inside the plan's 0.2 dB.

## Trim search on the measured chain

**.nodeset lost the logic's state.** The chain's operating point always needs gmin stepping,
which starts from a large gmin and drops the nodesets, so the state register came out in
ISOLATE or in a mix of states. The search now holds each flop's storage node at its RX level
through 100 ohm, from an include that `scripts/ctrl_hold.py` writes from the built logic and
that the deck loads only while it searches.

**The transient also started with the reset released.** The reset source's DC value (used
for the operating point) was the search's. It is now `dc {vdd*search}`, so the transient
starts in reset as before.

**The same seed gave another chip.** ngspice draws mismatch in netlist order, so the
loopback deck, with the logic where rx_ac has its six gate drivers, drew sample N as another
chip than rx_ac's sample N (it picked codes 0, 1 and 4 where rx_ac picked 2, 0 and 3). The
RF chain now comes first in huia_front, and loopback includes rx_ac's gate drivers in the
same place. The picks and the gains then agree with rx_ac's to 0.001 dB.

## HBT bias cell and detector readout, third cut

The figures come from the det_law, bias_kick and startup benches and from scratch decks
built from the det_law circuit while the cell was designed.

**Q2 under 15 uA per emitter at ss_cold.** With the core at 150 uA at tt, Q2's eight
emitters carried 13 uA each at ss_cold. R1 is now about 280 ohm, so the core runs at 194 uA
at tt and 136 uA at ss_cold (17 uA per emitter). The pMOS mirror MP1/MP2 went from 48 um at
L = 2 um to 150 um at L = 1 um, because at 1.08 V the narrow one left Q2's VCE under 0.3 V.
The cell now draws about 0.66 mA at tt against the plan's 0.3 mA. Supply power stays under
the specification's limit (10.3 mW at tt in the power bench).

**The core rested at zero current at ss_cold.** The first start-up was a pMOS from PG to VSS
gated by X. At -40 C Q1's leakage alone holds X near 0.6 V, so that device saw only 0.3 V and
the cell had a stable state with no current. A 0.15 uA sink on X made a second stable state
near 0.17 uA. The start-up now compares a copy of the core current (MSA) with a 0.15 uA
reference from the constant-gm cell (MSB), and pulls PG down while the copy is smaller.

**The VBE/R amplifier rang.** With 0.1 pF on its output the amplifier's kick decayed only
14 dB with 63 % undershoot, and a 1.3 pF Miller capacitor left a slow tail (10.6 dB). 1.2 pF
from its output to VDD gives 57 to 82 dB on bias_kick.

**A weak-inversion pMOS readout in moderate inversion.** The first pair (40 um, L = 1 um,
8 uA) had gm/I of 17.7 against 23.6 at ff_hot, and the output mirror's ro (1.1 Mohm) loaded
the 185 kohm load by 12 to 23 %, which gave -2.07 dB at ff_hot. A cascode with its gate on the
mirror node left the output device in triode at ss_cold. The readout now has a wide-swing
cascode mirror and an 80 um pair at L = 0.5 um. A 160 um pair settled too slowly at ss_cold.

**What is left over temperature is supply.** On det_law the new readout spans -0.97 to
+0.59 dB over the corners, against -2.55 to +1.52 dB for the second cut's. About -0.44 dB at
each 1.08 V corner and +0.34 dB at ff_cold come from the supply alone.

**Mismatch of the readout current (open).** Over 16 samples at tt on det_law the DET change
spans -1.07 to +0.78 dB of its nominal value, and the readout current follows it (26.5 to
44.1 uA). The spread comes from the small mirrors between the translinear loop and the
readout's tail, at L = 1 to 2 um. The output device stays saturated in every sample (DET with
the tone off 0.78 to 0.94 V), so the sample that missed in the second cut no longer clips.

## Whole chain, third cut

**The operating point stalled on the HBT diode.** At ss_cold the chain's operating point needs
gmin stepping, and at one code of the search, in the start-up bench and in some mismatch
samples of the loopback bench it failed with ngspice naming the diode QGD. IGM was held only
by HBT junctions and a pMOS drain, so it now has a 1 Mohm rppd to VSS (0.7 to 1 uA of its
67 to 138 uA). That mended ss_cold, but four of the 16 loopback samples and rx_kstab at
ss_cold still stalled on QGD. The input stage's three HBTs now run without the model's
self-heating. They heat alike by under 1 K, so their ratio holds, and the chain's gain moved
by 0.03 dB. The start-up bench starts its ramped chain from 0 V with uic and a 0.2 ns first
step, and it prints no figure when a ramp fails. The HBT cell keeps its self-heating, since
its Q1 runs about 1.4 K hotter than Q2, which moves its current by about 2.5 %.

**The replica follower lost its decay.** A 10 pF capacitor on VGCG took about 5 ohm off the
input's real part, but slowed the replica CG's node so that bias_loop_stable fell to 16.5 to
18.4 dB at four corners. Back at 2 pF it still gave 18.6 dB at tt. The CG gate now has its
own 20 kohm and 10 pF inside lna_input, and VGCG keeps 0.5 pF. S11 is the same as with the
10 pF on VGCG, and the replica loop decays 37 dB or more.

**DET read before it had powered up at ss_cold.** The pad follower's current comes from the
detector's bias, which now falls as T² towards the cold corner, so DET slewed for about
550 ns from the detector's enable and the off read came while it still rose (4.9 dB of
tracking error). At four times the current the follower's VSG then left its pMOS current
source out of saturation at 1.08 V, which pulled ss_hot to 2.18 dB. The follower and its
current source are now four times wider as well, which gives 0.92 dB at ss_cold and 1.21 dB
at ss_hot.

**DET not fully settled at the loopback-on read (open).** Read back from the CI run's
waveforms, DET still rises through the read window with a time constant of 36 to 54 ns. Fitted
to its last 40 ns it has 0.25 mV (ff_hot) to 1.59 mV (ss_cold) left against changes of 11.85
to 22.37 mV, so the reported gain reads 0.1 to 0.4 dB low. The scale constant takes the tt
part (0.18 dB), and the tracking figures carry up to about 0.22 dB of it. The new readout's
output node settles more slowly than the second cut's. A longer timeline, or a faster DO
node, is the fix, and the scale constant must then be renewed. Listed as loopback_settling.

**Trim codes at the edge in mismatch samples (found, not mended).** In the CI run the
gyrator's f0 moved so far between samples that samples 1 to 4 pick code 0, and in sample 1
code 0 sits at 2.436 GHz, which leaves 14 MHz of cover. The gyrator is unchanged in
this cut. Listed as trim_mismatch.

## Gyrator, second cut

Figures in this section come from the gyrator block bench (`signoff sim signoff/huia_front.toml
gyrator_block --corner CORNER --samples 0`) or from a scratch copy of the same deck with the cell
in plain SPICE.

**f0 fell 44 % at ss_hot with the first replica loop.** The replica pair had a 60 mV test step
and no cascodes. Its two drains sat 30 to 50 mV apart at ss_hot, and the channel-length
modulation of the two halves added about a quarter of the difference current that the loop
holds, so the loop settled with gm about a third low. The pair's common mode near 0.9 V also
left the IGYR source 0.15 V of headroom at 1.08 V, and IGYR fell to 13 uA. Cascodes MRCA and
MRCB now hold the two drains together, MGC holds MG at gm1's drain voltage, and MD is shorter,
so the IGYR node sits near 0.75 V. The ss_hot drop at the middle code fell to about 30 %.

**Codes folded over at ff_cold with MD at L = 2 um.** The pair's common mode fell to about
0.6 V, the tails' drains to 65 mV, and every tail went into triode, so f0 stopped rising with
the code (2.09 to 2.14 GHz over the eight codes). MD is now 3.5 um long.

**Codes compressed at tt with a long X load.** MPX at L = 0.5 um with 330 ohm of source
degeneration put X so low that gm1 and its cascode left saturation at the upper codes, and
the codes spanned only 1.73 to 2.48 GHz. MPX is now 48 um at L = 0.3 um over 200 ohm, which
keeps most of the noise gain of the degeneration (noise share 0.54 to 0.48 at tt).

**Cover short at ss_hot and ss_cold.** The replica holds gm against the rppd test resistor
and the MIS to MD ratio, which move about 18 % at ss_hot, and the capacitors move 10 %. The
replica pair also sits in triode at ss_hot (Vds - Vdsat about -0.18 V), so a few millivolts
between its drains adds a difference current that the loop reads as gm, and it settles with
the replica's gm at 0.16 mS against 0.34 mS at tt. f0 fell about 30 % at ss_hot, and codes 0
to 7 reached only 2.08 GHz there (cover_mhz -368) and 2.33 GHz at ss_cold (-118). The range
is now widened instead (below). The loop error at ss_hot stays open.

**Tail bits doubled (tried, not kept).** With tail bits of 8, 16 and 32 um, the top code
reached 2.30 GHz at ss_hot (cover_mhz -152). f0 rises only about as the fourth root of the
tail current at the upper codes, so a binary tail ladder gains little at the top.

**gm1 bits doubled (tried, reverted).** With gm1 bits of 6, 12 and 24 um, f0 fell back at the
top codes (2.59 to 2.52 GHz at tt, 1.83 to 1.78 GHz at ss_hot). MPX's gate-source voltage
grows with the current, X fell, and MCAS and M1 left saturation. The gm1 bits are now
small (2, 4 and 6 um).

**Wider X load (tried, reverted).** MPX at 96 um lowered f0 by about 14 % at every code.
MPX's drain capacitance is a large part of C2.

**Wider replica cascodes (tried, reverted).** MRCA and MRCB at 10 and 20 um lifted the
replica's drains out of triode at tt, but f0 fell about 6 % at tt and ss_hot (cover_mhz -19
and -46 at ss_hot).

**Noise share 0.58 with a 40 um pair.** Tuning with the tail alone and a 40 um gm2 pair met
the cover, but at the middle code gm2 was large and gm1 small, and the share rose from 0.48
to 0.58 at tt. gm1's always-on part is now 24 um, which puts more of f0 on gm1 and shrinks
the tank-referred X noise, (ω0·C1/gm1)². The share is 0.37 at tt.

**Tank impedance fell with the larger gm1.** At 24 um gm1's current pulled X down and MCAS
into triode, and the tank impedance fell from 208 to 170 ohm at tt. RPB from the load gate
to VSS now holds X about 1.25 times the gate voltage, 60 mV higher at ss_hot, and the
impedance is back at 191 ohm.

**Linear tail ladders put the middle code low.** Ladders of equal steps (a tail base about
as large as bit 0) gave the largest f0 steps at the low codes, and the code nearest
2.45 GHz at tt was 1 or 2. Bit 2 is now 48 um against 6 and 10 um, which keeps tt at code 3.

**Unmet: geometric steps, code 7 saturation, ss_hot noise.** With the corners spanning about
-30 % to +25 % of tt in f0, a binary ladder cannot give both equal steps and the range, so
there is a 31 % step between codes 3 and 4 at tt. At ff_hot the nearest code is 185 MHz
from 2.45 GHz. At code 7 at 1.08 V the gm1 cascode is 87 mV (ss_hot) and 79 mV (ss_cold)
into triode and the tails 12 to 61 mV, because X sits at 0.34 and 0.32 V with D1 at 0.20 V.
The noise share is 0.75 at ss_hot, at code 5. The top code draws 2.25 mA at tt.

**The block bench reads f0 below the chain.** In the whole-chain AC bench (`signoff sim
signoff/huia_front.toml rx_ac --corner CORNER --samples 0`) the same gyrator tunes 1.93 to
4.07 GHz at tt and 1.41 to 3.06 GHz at ss_hot, 15 to 25 % above the block bench. The tank
sits at 0.66 V there against 0.47 V on the block bench, whose stand-in sink draws 2.1 mA. In
the chain the code nearest 2.45 GHz is 1 at tt, and at ss_hot 2.45 GHz falls in the step
between codes 3 (2.16 GHz) and 4 (2.75 GHz), where the gain is 10.91 dB. In the chain with the
second-cut input stage the codes ran 1.99 to 4.25 GHz at tt, and ff_cold's code 0 sat only
47 MHz below 2.45 GHz. The range was centred in the chain by adding to C2 instead: CX on X,
swept over 1, 2.5, 3, 4, 5, 6 and 8 um square with rx_ac at the five corners, brackets
2.45 GHz at every corner from 1 to 4 um. The worst margin is 148 MHz at 2.5 um (at
ff_cold) and 139 MHz at 3 um (at ss_cold, with 196 MHz at ff_cold), so 3 um leaves the
fast corner, where the codes are steepest, more room (`signoff sim signoff/huia_front.toml rx_ac --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`). CX is 3 um square.

**Replica loop, gm1 stack and tails out of headroom at 1.08 V.** In the run of `signoff sim
signoff/huia_front.toml rx_ac --corner ss_hot,ss_cold,ff_hot --samples 0`, at the picked
code, MRA and MRB had a Vds of 0.06 V against a Vdsat of 0.23 to 0.30 V at ss_hot and
ff_hot, MRT, MRCB, PG2 and MIS were 0.03 to 0.24 V into triode, MCAS 0.05 to 0.08 V, and the
tails up to 0.10 V at ss_cold (0.15 V at code 7). The cascoded replica stack, PD's diode,
MRCB, the pair and MRT, needs about 1.3 V at ss_hot, and the cascode gate CASG sat so close
to VDD that PG2 had 0.1 to 0.2 V. The replica amplifier now has two stages and no
cascodes. MRA sits on PD's diode, MRB and MIS on PM's output ERR, and P2, at PD's current
density, drives the MDT diode whose gate VTAIL feeds every tail. When the loop settles ERR
sits at RMIR, so both halves of the pair see the same drain voltage, which is what the
cascodes were for. CERR (0.3 pF on ERR) is the dominant pole. The replica pair is 4 um per
side, the gm2 pair's density at the middle codes, and its source sits at the tails' level.
The IGYR port is now the pairs' common mode. MD is at the pair's length over RMD, so IGYR
follows the pair's threshold, and IGYR·RMD comes from PV (see the bias cell), so the tails'
common source sits at 0.28 V at the picked code at ss_hot and ss_cold and 0.30 V at ff_hot.
RDV sits below the port, with MRB at its lower end, and MIS carries half of IGYR over 2·RMD. The tails are
2.5 times as wide. MCAS and MGC have their own p-well with the body on the source, which
takes about 70 mV off their gate voltage, PG1 and PG2 are 64 um, RCS is 7.3 kohm, MCAS is
32 um, and RPB (65 kohm) holds X at 1.6 times the load gate.

**Headroom first, noise second (tried, reverted in part).** The first version also had MPX at
64 um, MCAS at 48 um and RSX at 2.5 um for more room at X. With the replica pair at a lower
density and PG2 saturated, that lowered f0 by 10 to 20 % at every code, the picked codes moved
up, and the noise figure rose 0.18 dB at ss_cold and at ff_hot (7.567 and 8.644 dB against
7.389 and 8.469 dB, `signoff sim signoff/huia_front.toml rx_noise --corner ss_hot,ss_cold,ff_hot
--samples 0`). At the same code the noise figure was within 0.03 dB of the old one, so the
rise came from the code. MRT is now 4 um against 5 um (tails 25 % up), MPX is back at 48 um,
RSX at 3 um, and CX is 1.2 um square. With 30 % of IGM from PV (bias cell) the noise figure
is 8.621, 7.278, 8.526, 7.449 and 6.534 dB at ss_hot, ss_cold, ff_hot, tt and ff_cold, against
9.306, 7.389, 8.469, 7.438 and 6.537 dB before (`signoff sim signoff/huia_front.toml rx_noise
--corner ss_hot,ss_cold,ff_hot --samples 0`, then `--corner tt,ff_cold`).

**Replica loop kick read at a diode node.** The bias_kick bench kicked VTAIL, which is now the
MDT diode's node. The 20 ns kick held a plateau there instead of exciting the loop, and the
decay read 8.0 dB at ff_hot and 14.3 dB at ss_hot. The bench now kicks ERR, the loop's error
node, and the decay is 47 to 68 dB over the five corners.

**Open after the headroom pass.** With the cells above, at the picked code and at code 7
(code 7 from a scratch copy of the rx_ac deck with the code held), at ss_hot, ss_cold and
ff_hot at 1.08 V and at tt and ff_cold, these devices keep less than 50 mV over Vdsat:
- MCS, lna_input's shared cascode, is 72 mV into triode at ff_hot (140 mV at code 7) and
  20 mV at ss_hot code 7, with 44 mV left at the ss_hot pick. The gm2 pair's DC current also
  flows in the tank feed, so the tank falls with the code, to 0.40 V at ff_hot code 7, where
  gm_t and gm_c keep 39 mV.
- MB is 3 mV into triode at ff_hot (13 mV at code 7), and at code 7 the tails are 16
  to 19 mV (ss_hot) and 42 to 45 mV (ff_hot) into triode, because the tank's level leaves the
  pair and its tails about 0.45 V between them.
- The gm1 stack is tightest at the upper codes: M1 and its bits keep 16 mV at ss_hot code 7
  and 23 to 48 mV elsewhere at ss_hot, ss_cold and ff_hot, MCAS 44 mV at the ss_hot pick and
  is 6 and 11 mV into triode at code 7 at ss_hot and ff_hot, and MGC keeps 30 mV at ff_hot.
  With RPB to VSS the shift between the load gate and X follows VDD, so one ratio cannot
  serve ff_cold at 1.32 V and ss_hot at code 7 both. A constant shift would need a current
  sink at the load gate, which has not been tried.
- MPR is as in the bias cell (41 mV at tt).

## Planted faults

**Start-up fault's patch stale after a redraw.** The headroom pass redrew bias_cgm.sch after
the patch had been renewed for the wired sheet, so in the CI run of commit 6230e84 the patch
failed to apply and the fault check stopped with an error. The patch was made again against
the new sheet; applied to a copy and netlisted, it gives MS1 its drain on VSS, and the CI run
of commit 1084145 caught the fault.
