# Rows model_zero_half and model_zero_09, attempt 3: the differential part alone

## 1. What was run

The differential part of the ideal model's difference (gain, DAC weight and leak), free of the offset's
reading error: split_half_diff_zero_err_pct and split_09_diff_zero_err_pct, printed by benches/model.py in the
runs of attempts 1 and 2. Without the offset's reading error the limits would be 0.10 and 0.20 % FS.

## 2. Figures

The table below gives the differential part, in % FS.

| run | +-0.125 uA tt | ss_cold | +-0.9 FS tt |
|---|---|---|---|
| attempt 1 (2026-12-24) | +0.0722 | +0.0179 | +0.1739 |
| attempt 2 (longer windows) | +0.0725 | +0.0197 | +0.1688 |

## 3. Result and analysis

Under even the smaller limits. The ideal model differs from the transistors by the offset, the leak and the
DAC weight; at +-0.125 uA the leak gives 0.05 to 0.16 % FS through the limit cycle and at 0.9 FS it reads as a
gain error of 0.19 % FS at tt. The transistors lie within the reading errors of the ideal loop at tt and
ss_cold, so both rows stay printed as unmet and stand in signoff/pending (doc/design-notes.md, 13.4).
