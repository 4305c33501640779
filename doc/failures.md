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
constant-gm current rises only about as T^1.1 in this kit, and n² adds to the slope because
the pair's body sits at VSS. On its own block bench the reported gain moves -1.5 to +1.4 dB
against tt over the corners. A PTAT² readout bias would fix it and is not built.

## Whole chain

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
**The block bench reads f0 below the chain (open).** In the whole-chain AC bench (`signoff sim
signoff/huia_front.toml rx_ac --corner CORNER --samples 0`) the same gyrator tunes 1.93 to
4.07 GHz at tt and 1.41 to 3.06 GHz at ss_hot, 15 to 25 % above the block bench. The tank
sits at 0.66 V there against 0.47 V on the block bench, whose stand-in sink draws 2.1 mA. In
the chain the code nearest 2.45 GHz is 1 at tt, and at ss_hot 2.45 GHz falls in the step
between codes 3 (2.16 GHz) and 4 (2.75 GHz), where the gain is 10.91 dB. The stand-in needs
the chain's current and DC level before the ladder is centred again.
