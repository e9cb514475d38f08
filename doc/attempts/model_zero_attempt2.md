# Rows model_zero_half and model_zero_09, attempt 2: longer windows

## 1. What was run

benches/model.py with +-0.125 uA over 512 clocks and +-0.9 FS over 256, one process a case, in a copy of the
configuration (`signoff sim build/attempt/argic_w256.toml model --corner tt`, then `--corner ss_cold`,
2026-12-24 and 25), so that the reset transient weighs less and the limit cycle can drift.

## 2. Figures

The table below gives the differences from the transistors, in % FS, of the ideal and the fitted model.

| figure | tt | ss_cold |
|---|---|---|
| ideal model, +-0.125 uA, 512 clocks (model_zero_half, at least 0.2) | 0.1634 | 0.1839 |
| ideal model, +-0.9 FS, 256 clocks (model_zero_09, at least 0.3) | 0.2359 | 0.3010 |
| fitted model, +-0.125 uA | 0.0708 | 0.0035 |
| fitted model, +-0.9 FS | 0.0087 | 0.1010 |

## 3. Result

The longer windows move the ideal model's figures by under 0.01 % FS: still missed at tt and ss_cold at half
scale and at tt near full scale.
