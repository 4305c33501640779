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

## Whole chain

**Trim search in the logic's reset state picked the wrong code.** The first rx_tran deck
searched the code at its operating point, where reset holds ISOLATE, on the assumption that
the switch's leakage into RXS scales every code alike. It picked code 3 where the RX-mode
search picks 4, and the transient gain came out 9.1 dB. The search now runs on a logic-free
copy of the RF chain in the same deck, held in RX by kit buffers and unpowered during the
transient.
