# Bias temperature instability

We age the cells by two bias temperature instabilities. NBTI acts on a PMOS held at Vgs = -VDD, PBTI on an NMOS held at Vgs = +VDD. Both follow the reaction-diffusion form of Aging Assessment and Reliability Aware Computing Platforms, section 2.2.1, Eq. (2.1), each with its own parameter set:

ΔVth = A · exp(-Ea / kT) · exp(γ · |Vgs|) · t^n

T is the stress temperature in kelvin, |Vgs| the stress supply of the corner, and t the stress time, α times the lifetime. The shift makes |Vth| larger in either kind. `config/mission.toml` lists the mechanisms (`mechanisms = ["nbti", "pbti"]`) and names the set of each, which lives in `config/MECHANISM/NAME.toml`. A mechanism that is unknown, named twice, or a set named for a mechanism that is not listed is refused by name.

## Stress

| mechanism | devices | stressed in a static vector when | Vgs |
|---|---|---|---|
| NBTI | PMOS | gate strong 0, higher channel end strong 1 | -VDD |
| PBTI | NMOS | gate strong 1, lower channel end strong 0 | +VDD |

The NMOS rule is the PMOS rule with the rails' roles swapped, and one piece of code serves both. A device with a weak or floating source is not stressed. α is the summed probability of the vectors that stress the device, and over several profiles each device takes its largest α. The operating-point check holds every flagged device of either kind to within 50 mV of its stress Vgs in ngspice.

Two hand figures at p = 0.5 check the NMOS side (`tests/test_stress.py`):

- a21oi_1: X0 (A2) and X3 (B1) sit on VGND and are stressed whenever their input is 1, so α = 0.5. X5 (A1) sits above X0 and needs A1 = 1 with a strong 0 below it (A2 = 1) or on the output (B1 = 1). The vectors A1 A2 B1 = 101, 110 and 111 stress it, so α = 3/8 = 0.375. With A1 = 1 and A2 = B1 = 0 the output is high and X5's lower end is a weak 1.
- maj3_1: the output NMOS X3 is stressed while the inner node is 1, that is while the majority is 0, so α = 0.5. X4, X5 (A) and X9 (C) sit on VGND at 0.5 each. X1 and X2 (B) need B = 1 with A = 1 or C = 1, and X10 (C) needs C = 1 with A = 1 or B = 1, so each has α = 0.5 · 0.75 = 0.375.

## Parameter sets

| parameter | NBTI | PBTI | source |
|---|---|---|---|
| Ea | 0.1 eV | 0.1 eV | the typical activation energy the thesis gives with Eq. (2.1); for PBTI taken as for NBTI |
| n | 1/6 | 1/6 | reaction-diffusion exponent for diffusing molecular hydrogen; for PBTI taken as for NBTI |
| γ | 1.33298 /V | 1.33298 /V | assumption, from the calibration targets below |
| A | 3.20793e-3 V s^-1/6 | 6.41586e-4 V s^-1/6 | assumption, from the calibration targets below |

The thesis gives no A or γ for sky130, nor any PBTI figure. We fix both by two calibration targets per set, which are assumptions of the sets and not measurements. All targets are ten years of DC stress (α = 1) at 125 C.

| set | target at 1.80 V | target at 1.28 V |
|---|---|---|
| NBTI | 50 mV | 25 mV |
| PBTI | 10 mV | 5 mV |

The PBTI targets are a fifth of the NBTI ones because the sky130 gate oxide is SiO2. In an SiO2 dielectric the positive bias instability of the NMOS is much weaker than the negative one of the PMOS; it grows large only with high-k gate stacks, which this process does not have.

## Deriving A and γ

Both targets of a set share T and t, so their ratio leaves only the supply term. Both sets halve from 1.80 V to 1.28 V:

exp(γ · (1.80 - 1.28)) = 2, so γ = ln 2 / 0.52 V = 1.33298 /V for both.

A then follows from the target at 1.80 V. With k = 8.617333e-5 eV/K, T = 398.15 K and t = 10 · 365.25 · 86400 s = 3.15576e8 s:

| term | value |
|---|---|
| exp(-Ea / kT) = exp(-0.1 / 0.0343099) | 0.0542252 |
| exp(γ · 1.80) | 11.0161 |
| t^(1/6) | 26.0926 |
| A for NBTI = 0.050 V / (0.0542252 · 11.0161 · 26.0926) | 3.20793e-3 V s^-1/6 |
| A for PBTI = 0.010 V / (0.0542252 · 11.0161 · 26.0926) | 6.41586e-4 V s^-1/6 |

`egad.ageing.bti.calibrate` computes the same pairs. A set is checked when it is read: every value above 0, no unknown key, and each target reproduced by the stored A and γ within 0.1 %. The hand figure at α = 0.375, 1.28 V and 125 C is 21.230 mV for NBTI and 4.2460 mV for PBTI (`tests/test_bti.py`).

## What the sets give

With the uniform profile, α runs from 0.25 to 0.5625 over the default cells for either kind. The exponent n = 1/6 makes the shift weak in α: a sixty-fourth of the stress time halves it. `reports/shift.md` (`egad shift`, part of `make libs`) gives every shift per device, per mechanism and summed; run G3 put the NBTI shifts at 39.7 to 45.4 mV at tt_025C_1v80 and 19.8 to 22.7 mV at ss_n40C_1v28, and the PBTI shifts at 7.9 to 9.1 mV and 4.0 to 4.5 mV.

A stress temperature outside -40 C to 125 C is marked as extrapolated in the shift report and in the aged netlists' and libraries' header comments.

## Aged netlists and the Id-Vg check

The shifts of one device by several mechanisms add, hot-carrier injection included (`egad hci`, see the method note), and the sum goes into its one offset source. Adding them is an assumption of ours, and the shift report says so. Each aged gate is moved to a new net and driven from the original gate net through a DC source: the new net sits ΔVth above the original gate of a PMOS and ΔVth below that of an NMOS (`build/aged/CORNER/CELL.sp`). This shifts the Id-Vg curve by exactly ΔVth for any model card, and makes either kind weaker. Devices with no shift stay as they are.

`egad idvg` sweeps every aged device, PMOS or NMOS, in its own bench against the same device without the source, at |Vds| = 50 mV with 0.5 mV steps and the same |Vgs| for both kinds, and takes |Vth| where |Id| = 100 nA · W/L, interpolated in log |Id|. Each measured shift must equal its summed target within 2 mV. `reports/idvg.md` lists kind, target, measured and error per device.
