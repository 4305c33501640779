# Crossing runs

The locked corners pair slow transistors with high-side passives and a low supply, and fast
transistors with low-side passives. The specification's ranges also allow the crossings in
between, so each block's shortest bench was run once at six more corners, outside CI. These
corners are in `crossings/huia_front_crossings.toml`, and the run is `make crossings`, which
runs

```
signoff sim crossings/huia_front_crossings.toml sw_sp rx_ac rx_noise tank_kick startup bias_kick det_law rx_tran \
  --corner ss_cold_hv,ff_hot_wcs,ss_cold_bcs,ss_hot_bcs,tt_lv,tt_hv --samples 0
```

on the design of commit 62a90ca, all from the schematic netlists. The detector's loopback
bench was left out for its run time (about 10 minutes a corner). det_law stands in for it,
and the chain's gain, which the detector reports, is in the rx_ac and rx_tran columns.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_wcs | ff | 1.08 V | 105 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| tt_lv | tt | 1.08 V | 27 C | typical |
| tt_hv | tt | 1.32 V | 27 C | typical |

## Figures

| Figure (row limit) | ss_cold_hv | ff_hot_wcs | ss_cold_bcs | ss_hot_bcs | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| sw_sp il_db (<= 1.5) | 0.61 | 0.81 | 0.78 | 0.90 | 0.77 | 0.65 |
| sw_sp iso_db (>= 25) | 51.2 | 48.0 | 49.0 | 48.1 | 48.8 | 50.5 |
| rx_ac gain_min_db (>= 10) | 14.04 | 11.96 | 10.62 | 10.14 | 11.66 | 13.39 |
| rx_ac s11_max_db (<= -9) | -8.24 | -7.36 | -8.54 | -8.00 | -7.98 | -8.09 |
| rx_ac cover_mhz (>= 0) | 775 | 692 | 682 | 558 | 807 | 438 |
| rx_ac picked code | 2 | 2 | 3 | 3 | 2 | 1 |
| rx_ac zin_par_ohm | 56.6 | 73.2 | 59.3 | 68.1 | 65.8 | 59.7 |
| rx_ac zin_par_pf | 1.00 | 0.92 | 0.93 | 0.89 | 0.92 | 0.99 |
| rx_ac cg_drain_pole_ghz | 4.80 | 4.86 | 5.65 | 5.67 | 5.23 | 5.20 |
| rx_noise nf_db (<= 8) | 6.63 | 8.29 | 7.53 | 9.02 | 7.81 | 7.26 |
| rx_tran gain_db (>= 10) | 13.97 | 11.89 | 10.60 | 10.09 | 11.61 | 13.39 |
| tank_kick decay_db (>= 20) | 45.4 | 47.9 | 51.9 | 55.1 | 47.4 | 44.0 |
| startup err_pct (<= 5) | 1.3e-8 | 2.5e-8 | 2.4e-9 | 1.6e-8 | 1.4e-8 | 1.0e-7 |
| bias_kick decay_db (>= 20) | 20.5 | 18.3 | 25.7 | 25.2 | 21.0 | 20.9 |
| det_law ddet_mv at 13.5 mV on RX | 13.3 | 5.1 | 10.1 | 5.1 | 7.7 | 8.4 |
| det_law law_db for 3 dB more drive | 3.01 | 3.02 | 3.01 | 3.01 | 3.01 | 3.02 |
| det_law supply current, uA | 48.5 | 83.4 | 38.7 | 72.3 | 64.3 | 78.1 |

Every block keeps working at every crossing: the bias cell starts, the chain switches from TX
to RX through its logic and amplifies, the codes bracket 2.45 GHz, the tank rings down and
the detector stays square law. The gain is lowest with slow transistors and low-side
passives at 105 C (10.14 dB in AC, 10.09 dB in the transient), close to the 10 dB row.

## Misses

- NF misses at ff_hot_wcs (8.29 dB) and ss_hot_bcs (9.02 dB), and S11 misses at every
  crossing, as at the locked corners. Both rows are listed in `signoff/pending`.
- The bias cell's VGCG replica follower decays 18.3 dB over ten time constants at
  ff_hot_wcs, under the 20 dB of bias_loop_stable. Its response does not ring. The 2 pF on
  VGCG leaves a slow second time constant, which this figure counts. This is listed in
  `signoff/pending` as crossing_bias_loop, not mended yet.
