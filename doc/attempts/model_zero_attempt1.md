# Rows model_zero_half and model_zero_09, attempt 1: the reading as it stands

## 1. What was run

benches/model.py as configured: the ideal model (every parameter at its default) against the transistors at
+-0.125 uA over 256 clocks (model_zero_half, at least 0.2 % FS) and at +-0.9 FS over 48 clocks
(model_zero_09, at least 0.3 % FS), same trim code, residue-corrected ratios.

## 2. Figures

The table below gives the ideal model's difference from the transistors, in % FS, from the runs it names.

| run | zero_diff_half_pct tt | ss_cold | ff_hot | zero_diff_09_pct tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `signoff sim signoff/argic.toml model --corner tt` and a copy at ss_cold, 2026-12-24 | 0.1673 | 0.1860 | 0.4336 | 0.2432 | 0.3090 | 0.6135 |
| clean-clone CI runs at 4e54c0d and 8cb9efb | 0.1679 | 0.1858 | 0.433 | 0.244 | 0.3179 | 0.6116 |
| clean-clone CI at 37c0952 (rotated DAC, sign-magnitude trim DAC) | 0.1364 | 0.1083 | 0.158 | 0.1924 | 0.1251 | 0.2735 |

## 3. Result

Missed at tt and ss_cold (half scale) and at tt (0.9 FS) in every run; at 37c0952 at every corner. The analysis is in doc/design-notes.md, "Real-number model", 13.4.
