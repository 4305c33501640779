# huia-front

huia-front is an inductorless 2.4 GHz receive front end for IHP SG13G2 at 1.2 V (1.08 to
1.32 V, -40 to 105 C), made for an industrial sensor-node chip. A series-shunt T/R switch
shares the antenna between the chip's PA and a common-gate LNA. The LNA has no spiral
inductor: its band is set by a gyrator active inductor, L = C2/(gm1·gm2), tuned by a 3-bit
bias code. A source follower drives the mixer input. For the production tester, which has
no RF instruments, a loopback path feeds the PA's own -10 dBm tone through a 30 dB rppd
attenuator into the LNA, and a square-law detector turns the chain's gain into a DC change
at the DET pad.

The LNA's input is a common-gate device at L = 0.13 um on a current sink, with its own 150 ohm
rppd drain load. Two npn13G2 HBTs drive the tank through a shared cascode: gm_t senses the CG
drain and gm_c (ten emitters at about 1 mA) the CG source. The CG's channel noise reaches its
source and drain with opposite signs, so with gm_c·Rs = gm_t·R_D it cancels on the tank,
while the signal adds. The HBTs' bases are AC-coupled and biased from a diode-connected
npn13G2 fed by a PTAT current, so their gm holds over temperature. The tank's 150 ohm rppd
feed carries their DC and sets most of the tank's loss. The gyrator's gm1 and gm2 are
biased from a replica loop that holds the replica's gm against an rppd step, and the code
switches binary-weighted branches of both.

The bias cell holds a constant-gm beta multiplier and an HBT ΔVBE core (an 8:1 emitter ratio
over rppd), each with its own start-up. The HBT core gives the PTAT current for gm_c and gm_t
and, with a flat VBE/R current, the detector's readout current I_PTAT²/I_flat from an
alternating translinear loop. The detector's DET change goes as I·R/(n²·UT²), so a T²/R
readout current into an rppd load holds it over temperature.

```
 TX ──┬── Mtx ──┬── ANT (pad)
      Mtxsh     │
      └ R1 ┐    Mrx
          A├R2  │            ┌────────── lna_core ───────────┐
          Mlb───┴── RXS ─Cin─┤ lna_input ─ gyrator ─ buffer ├── RX ── mixer (150 fF || 2 kΩ)
                Mrxsh        └───────────────────────────────┘  │
 bias_cgm ── bias currents and the CG gate voltage       detector + replica ── DET (pad)
 huia_ctrl ── MODE, CLK, RST_N in ── switch gates, detector enable out
```

## Results

These figures are the spec table that `signoff run signoff/huia_front.toml` wrote in the
run of `.ci/run` on a clean clone of commit 86990a5 on 2026-12-24, with an empty HOME and the
shared documents beside it. Every figure comes from the schematic netlists (no part is drawn
yet), at tt, ss_hot, ss_cold, ff_hot and ff_cold, and the mismatch rows from 16 fixed seeds at
tt. The run ended SIGNOFF OPEN with exit 0: every receive row is met, and the rows that fail
are the model's and the logic's, which are not built yet and are listed in `signoff/pending`.
The planted start-up fault was caught.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain from half the EMF at ANT to RX, 2.40 to 2.48 GHz (dB) | >= 10 | 16.66 | 16.21 | 16.87 | 15.23 | 16.00 | met |
| Noise figure ANT to RX at 2.45 GHz (dB) | <= 8 | 6.31 | 7.45 | 5.76 | 7.31 | 5.41 | met |
| S11 at ANT, RX mode, band (dB) | <= -9 | -10.54 | -9.93 | -10.04 | -10.80 | -10.89 | met |
| Input at ANT at 2.48 GHz, R in parallel with C (ohm, pF) | | 52.6, 0.78 | 59.5, 0.76 | 59.0, 0.76 | 51.7, 0.76 | 46.0, 0.79 | printed |
| Margin by which codes 0 and 7 bracket 2.45 GHz (MHz) | >= 0 | 627 | 735 | 849 | 671 | 255 | met |
| Transient gain after the logic switches TX to RX (dB) | >= 10 | 16.67 | 16.18 | 16.86 | 15.22 | 16.06 | met |
| Detector-reported gain against the bench's gain (dB) | <= 2 | 0.00 | 1.21 | 0.92 | 0.80 | 1.14 | met |
| DET change, loopback off to on (mV, project row) | >= 3 | 19.78 | 13.37 | 16.56 | 11.85 | 22.37 | met |
| Bias loops, worst decay after a kick (dB) | >= 20 | 30.28 | 32.67 | 31.86 | 29.70 | 28.32 | met |
| Tank ringing decay after a kick, every code (dB) | >= 20 | 47.15 | 48.81 | 46.90 | 55.16 | 48.12 | met |
| LNA input P1dB (dBm, stretch) | >= -30 | -27.99 | -28.65 | -30.64 | -25.13 | -24.04 | missed at ss_cold |

| Row | Limit | Worst | Where | Range over the run | Status |
|---|---|---|---|---|---|
| Gain, mismatch | >= 10 dB | 14.90 dB | tt sample 4 | 14.90 to 18.06 | met |
| Noise figure, mismatch | <= 8 dB | 6.64 dB | tt sample 12 | 5.98 to 6.64 | met |
| S11, mismatch | <= -9 dB | -10.32 dB | tt sample 10 | -10.79 to -10.32 | met |
| Rollett K, 0.1 to 10 GHz, every code | > 1 | 261.7 | tt | 261.7 to 336.8 | met |
| Switch loss TX to ANT | <= 1.5 dB | 0.96 dB | ss_hot | 0.69 to 0.96 | met |
| Switch isolation TX to RX, TX mode | >= 25 dB | 45.55 dB | ff_hot | 45.55 to 47.76 | met |
| Transient gain after the logic switches TX to RX, tt | >= 10 dB | 16.67 dB | tt | | met |
| Tank ringing decay, mismatch | >= 20 dB | 46.95 dB | tt sample 7 | 46.95 to 50.87 | met |
| Bias current after 10 ns to 10 ms ramps against a forced start (both cells) | <= 5 % | 1.6e-7 % | ff_cold | | met |
| Detector tracking, mismatch | <= 2 dB | 1.46 dB | tt sample 14 | 0.02 to 1.46 | met |
| Supply power in test mode, loopback on, tt | <= 12 mW | 10.32 mW | tt | | met |
| Switch P1dB on TX (stretch) | >= 0 dBm | 10.32 dBm | ff_hot | 10.32 to 12.39 | met |
| Detector enable during reset (project row) | within 0.1 V of 0 | 10 uV | ff_hot | | met |
| Mtxsh gate between the test states (project row) | within 0.1 V of 0 | 10.9 mV | ff_hot | | met |
| Model peak gain against transistors | <= 1 dB | | | | not built |
| Logic bench failures, reset unknowns, slack, routing | | | | | not built |

The spec check took 1677 s of the run, with a crossing run (`doc/crossings.md`) on three
cores beside it. A second `.ci/run` on a clean clone of commit 8570522, which changes only
documents, gave the same figures on an idle machine in about 22 minutes (spec 1146 s, the
start-up fault 172 s). The Python tests passed (93) in both.

The input stage is the third cut: gm_c and gm_t are npn13G2 HBTs, R_D is 150 ohm, the CG's
gate has its own 20 kohm and 10 pF, and the switch has Mtx at 110 um, Mlb at 50 um and Mrxsh at
25 um. The detector's readout is a weak-inversion pMOS pair fed from the HBT cell's
I_PTAT²/I_flat current. Its line-by-line noise and the review of the cut are in
`doc/design_review.rst`, and each attempt is in `doc/failures.md`. What the plan asked and the
design does not yet give (the HBT mirror's 2 % match, the input's 45 to 58 ohm window, the
HBT cell's current budget, the detector's 0.2 dB mismatch line, the LNA's P1dB at ss_cold,
headroom and the code steps) is listed in `signoff/pending`. So are two things read off this
run's waveforms afterwards: DET is still settling by 0.25 to 1.59 mV when the loopback bench
reads it with the loopback on, and the gyrator's f0 moves so far over the mismatch samples
that samples 1 to 4 pick code 0, with only 14 MHz of cover left in sample 1.

The input stage's three HBTs are simulated without the model's self-heating. With it, the
chain's operating point stalled on the HBT diode at ss_cold and in some mismatch samples.
The diode and its mirrors heat alike, by under 1 K, so their current ratio holds. The HBT
cell in the bias cell keeps its self-heating, which moves its current by about 2.5 %.

Every bench picks its code on the chain it measures, and a mismatch sample is the same chip
in every bench. Over the 16 samples at tt rx_ac and loopback both picked 0, 0, 0, 0, 1, 1, 1,
3, 2, 2, 2, 3, 1, 4, 2, 3 (samples 1 to 16), and 2 at tt.

![Gain at every code at tt](doc/rx_gain_tt.png)

The plot is made by `scripts/plot_rx.py` from the rx_ac run at tt of the CI run of commit
86990a5. The tank's Q is below 1, so the band is broad, and codes 0 to 3 give within 0.7 dB of
one another at 2.45 GHz at tt. The codes do not step evenly. Codes 0 to 3 put f0 at 1.82,
2.25, 2.48 and 2.77 GHz, and codes 4 to 7 jump to 3.62 to 4.13 GHz, against the plan's 2.0 to
3.05 GHz in steps of about 6 %. This is listed in `signoff/pending`.

## Ports and modes

| Port | Direction | Description |
|---|---|---|
| ANT | inout | Antenna pad, 50 ohm, DC at 0 V |
| TX | input | PA output, 50 ohm, up to 0 dBm in TX mode and -10 dBm in test mode |
| RX | output | To the mixer input, 150 fF in parallel with 2 kohm |
| DET | output | Detector output to the test pad, loaded by 1 pF and 1 Mohm |
| MODE[1:0] | input | 00 RX, 01 TX, 10 test with the loopback off, 11 test with the loopback on |
| TUNE[2:0] | input | Gyrator bias code, static; code 7 gives the highest f0 |
| CLK | input | 32 MHz system clock |
| RST_N | input | Asynchronous reset, low active |
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |

| State | Mtx | Mtxsh | Mrx | Mrxsh | Mlb | Detector |
|---|---|---|---|---|---|---|
| RX | off | on | on | off | off | off |
| TX | on | off | off | on | off | off |
| TEST, loopback off | off | off | off | on | off | on |
| TEST, loopback on | off | off | off | off | on | on |
| ISOLATE | off | on | off | on | off | off |

Reset enters ISOLATE with the detector off. A move between RX, TX and test opens every switch
for one cycle, holds ISOLATE for two cycles and opens every switch for one more cycle. A move
between the two test states keeps the PA's load: Mrxsh opens, and Mlb closes one cycle later
(or the reverse), with Mtxsh held off. MODE is taken as synchronous to CLK.

In test mode the tester reads DET with the loopback off and then on. The change goes as the
square of the chain's gain, and the reported gain is 10·log10 of the change in volts plus the
constant in `meas/detector_scale.txt`, fixed once at tt and 27 C by `make detector-scale`.

## Building and testing

The project needs the tools of this machine's image on PATH: `signoff`, `xschem`, `ngspice`,
`yosys` (with read_slang), `iverilog`, GNU make and Python 3 with the packages in
`requirements.txt`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's
sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make            # netlists, the logic's SPICE, and the whole chain at tt with its main figures
make check      # the Python tests, then signoff run on each configuration in signoff/
make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)
```

`make` prints every typical bench's figures even where a row misses, and stops only when a
simulation gives no value.

`.ci/run` installs what the build uses, runs `make check` and prints `signoff/pending`.
`make detector-scale` renews the detector's scale constant in `meas/detector_scale.txt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: tr_switch, lna_input, gyrator, buffer, bias_cgm, detector |
| `spice/` | `lna_core.spice` and `huia_front.spice`, the levels above the leaves |
| `rtl/` | `huia_ctrl.sv`, the mode control |
| `scripts/` | Mapping of the logic onto kit cells, the detector's scale constant |
| `benches/` | One ngspice deck a bench |
| `meas/` | Measurements on what the benches write, with tests in `tests/` |
| `signoff/` | The sign-off configuration, its locked limits and the open items |
| `crossings/` | Extra corners at the crossings of the ranges, for `make crossings` |
| `doc/` | Design review, design failures, crossing runs |

## Benches

Each bench is one ngspice deck in `benches/`, run by `signoff` at tt, ss_hot, ss_cold, ff_hot
and ff_cold, and at 16 fixed mismatch seeds at tt for the rows that ask for them. The whole-chain
benches load RX with 150 fF and a noiseless 2 kohm, DET with 1 pF and 1 Mohm, and ANT with
0.2 pF for the pad and its ESD, and drive every logic input through a kit buffer. The benches
that work in RX mode alone hold the switch gates through kit buffers at the levels that the
logic's output cells give them; rx_tran, loopback, power and startup run the logic itself at
transistor level. Each bench that needs a trim code searches it inside the deck, for the
largest gain at 2.45 GHz. The times are for one corner on one core of this machine.

| Bench | Measures | Time |
|---|---|---|
| sw_sp | Switch alone, TX mode, three 50 ohm ports: loss TX to ANT and isolation TX to RX | 2 s |
| sw_p1db | Switch alone, TX mode, swept power at TX: input P1dB | 7 s |
| rx_ac | Whole chain, RX mode, every code: band gain, S11, f0 of every code, trim cover, tank C1, Q and Rp, Zin at ANT, every MOS device's region and Vds - Vdsat, every input HBT's VCE, VBE and collector current | 25 s |
| rx_noise | Whole chain at the picked code: NF at 2.45 GHz referred to a 290 K source, and each device's share of the output noise | 5 s |
| rx_kstab | Whole chain, every code, 0.1 to 10 GHz: Rollett K | 5 s |
| tank_kick | Whole chain, every code, 10 fC into the tank: decay of the ringing from the first 4 ns to 20 to 30 ns | 20 s |
| rx_tran | Whole chain with the logic, code picked on the same chain with its state register held in RX, then TX to RX through the logic and a -50 dBm tone at ANT: gain | 75 to 160 s |
| startup | Two whole chains with the logic, one ramped from 0 V in 10 ns, 10 us and 10 ms, one forced: error of the constant-gm cell's and the HBT cell's currents | 90 s |
| loopback | Whole chain with the logic, code picked on the same chain with its state register held in RX: RX gain at -40 dBm, then DET with the loopback off and on: DET change, reported gain, tracking | 230 to 315 s |
| det_law | Detector and bias cell alone, tone at RX off, then two levels 3 dB apart: DET change, square law, settling, supply current | 30 s |
| power | Whole chain with the logic in test mode with the loopback on: supply power | 20 s |
| lna_p1db | LNA core with the bias cell from 50 ohm at RXS: input P1dB | 25 s |
| bias_kick | LNA core, bias cell and detector, a 1 uA kick into each bias loop (the beta multiplier, the ICG amplifier, the VGCG replica follower, the gyrator's replica loop, the HBT cell's core, its VBE/R amplifier and its translinear loop): decay over ten time constants | 90 s |
| lna_input_block | Input stage with the real gyrator, follower and bias from 50 ohm at RXS: Zin as R in parallel with C, the CG drain's pole, each device's share of the noise factor, operating points with the HBTs' VCE, VBE, collector current and gm | 7 s |
| gyrator_block | Gyrator with a stand-in for the rest of the tank: f0 of every code, C1, tank impedance, noise share, supply current | 20 s |

The kit's MOS models compute junction areas from w and ng, and the junction capacitance was
checked to be non-zero once: 22 fF at the drain of a 100 um switch device on the switch's
block bench at tt, and 31 fF at the CG drain, 24 fF at the follower source and 8.7 fF at
the gm1 drain in an operating-point run of the LNA core with its bias cell at ss_cold.
Estimated wire loads sit on the RF nets as the kit's cparasitic. The transient RF benches use
trapezoidal integration, because the kit's usual gear method
damps a 2.45 GHz tone by 0.3 to 0.7 dB at the steps it takes. Noise in transients is not
simulated; noise figures come from `.noise`.
