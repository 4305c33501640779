# huia-front

huia-front is an inductorless 2.4 GHz receive front end for IHP SG13G2 at 1.2 V (1.08 to
1.32 V, -40 to 105 C), made for an industrial sensor-node chip. A series-shunt T/R switch
shares the antenna between the chip's PA and a common-gate LNA. The LNA has no spiral
inductor: its band is set by a gyrator active inductor, L = C2/(gm1·gm2), tuned by a 3-bit
bias code. A source follower drives the mixer input. For the production tester, which has
no RF instruments, a loopback path feeds the PA's own -10 dBm tone through a 30 dB rppd
attenuator into the LNA, and a square-law detector turns the chain's gain into a DC change
at the DET pad.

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

RESULTS_TABLE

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
make          # netlists, the logic's SPICE, and the whole chain at tt with its main figures
make check    # the Python tests, then signoff run on each configuration in signoff/
```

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
| `doc/` | Design review, design failures |

BENCH_TIMES
