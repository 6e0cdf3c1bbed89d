# NBTI threshold shift

We shift each stressed PMOS by the reaction-diffusion form of Aging Assessment and Reliability Aware Computing Platforms, section 2.2.1, Eq. (2.1):

ΔVth = A · exp(-Ea / kT) · exp(γ · |Vgs|) · t^n

T is the stress temperature in kelvin, |Vgs| the stress supply of the corner, and t the stress time, α times the lifetime. The shift makes |Vth| larger. The parameter set lives in `config/nbti/default.toml`, and `config/mission.toml` names it.

## Parameter set

| parameter | value | source |
|---|---|---|
| Ea | 0.1 eV | the typical activation energy the thesis gives with Eq. (2.1) |
| n | 1/6 | reaction-diffusion exponent for diffusing molecular hydrogen |
| γ | 1.33298 /V | assumption, from the calibration targets below |
| A | 3.20793e-3 V s^-1/6 | assumption, from the calibration targets below |

The thesis gives no A or γ for sky130. We fix both by two calibration targets, which are assumptions of the set and not measurements:

- 50 mV after ten years of DC stress (α = 1) at 1.80 V and 125 C;
- half of that, 25 mV, at 1.28 V under the same conditions.

## Deriving A and γ

Both targets share T and t, so their ratio leaves only the supply term:

exp(γ · (1.80 - 1.28)) = 50 / 25, so γ = ln 2 / 0.52 V = 1.33298 /V.

A then follows from the first target. With k = 8.617333e-5 eV/K, T = 398.15 K and t = 10 · 365.25 · 86400 s = 3.15576e8 s:

| term | value |
|---|---|
| exp(-Ea / kT) = exp(-0.1 / 0.0343099) | 0.0542252 |
| exp(γ · 1.80) | 11.0161 |
| t^(1/6) | 26.0926 |
| A = 0.050 V / (0.0542252 · 11.0161 · 26.0926) | 3.20793e-3 V s^-1/6 |

`egad.ageing.bti.calibrate` computes the same pair, and `tests/test_nbti.py::test_targets_reproduced` checks that the stored values put Eq. (2.1) through both targets within 0.005 %.

## What the set gives

With the uniform profile (every input at 0.5), α runs from 0.25 to 0.5625 over the default cells. The shifts in `reports/shift.md` (run `egad shift`, part of `make libs`) span 39.7 to 45.4 mV at tt_025C_1v80 and 19.8 to 22.7 mV at ss_n40C_1v28. The exponent n = 1/6 makes the shift weak in α: a sixty-fourth of the stress time halves it.

A stress temperature outside -40 C to 125 C is marked as extrapolated in the shift report and in the aged netlists' and libraries' header comments.

## Aged netlists and the Id-Vg check

Each aged PMOS gate is moved to a new net and driven from the original gate net through a DC source of ΔVth (`build/aged/CORNER/CELL.sp`), which shifts its Id-Vg curve by exactly ΔVth for any model card. Devices with α = 0 stay as they are.

`egad idvg` sweeps every aged device in its own bench against the same device without the source, at |Vds| = 50 mV with 0.5 mV steps, and takes |Vth| where |Id| = 100 nA · W/L, interpolated in log |Id|. Each measured shift must equal its target within 2 mV. `reports/idvg.md` lists target, measured and error per device.
