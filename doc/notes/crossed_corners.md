# Crossed corners

The three sign-off corners pair slow MOS with slow passives and fast with fast. In the constant-gm bias the overdrive goes as 1/(R mobility Cox), so it is highest with slow hot MOS and fast (low) resistors, where the class-AB stages and their cascoded copies have least headroom. The conveyor loop also loses margin there, because fast passives make Rn Cn and the C2 path fade later while slow hot blocks reach -180 degrees earlier.

signoff/crossings.toml runs every block's own bench, the whole-filter modes, bandpass, allpass, psrr, ap_codes, psrr_codes, loop_uvc and tran benches, and the project rows at four crossed corners, against the specification's limits and the project's own rows. The rows on band-pass Q, all-pass flatness and PSRR at 10 kHz and 1 MHz take 20 mismatch samples at each crossing. The sign-off corners are judged, with their samples, in the main configuration. CI runs both.

| corner | MOS | passives | supply | temperature |
|---|---|---|---|---|
| ss_3v0_105_bcs | ss | fast (bcs) | 3.0 V | 105 C |
| ss_3v0_105_wcs | ss | slow (wcs) | 3.0 V | 105 C |
| ff_3v0_105_wcs | ff | slow (wcs) | 3.0 V | 105 C |
| ff_3v6_-40_wcs | ff | slow (wcs) | 3.6 V | -40 C |

## First run

The first run, with Rn at 6 kohm and 3 kohm in series with C2, failed one row. The conveyor loop's gain margin was 7.8 dB at ss_3v0_105_bcs in LP and BP, against the 10 dB of gm_uvc. Every other row held. The port bench gave 0.98 to 0.995 of the ideal x current at every crossed corner, so the class-AB copies stay in saturation.

## After the fix

With Rn at 9 kohm and 4.5 kohm in series with C2 every row holds (run: `signoff run signoff/crossings.toml`).

| row | worst | where |
|---|---|---|
| gm_uvc | 12.4 dB | ss_3v0_105_bcs |
| ap_flat | 0.95 dB | ff_3v6_-40_wcs |
| pm_follower | 52.0 deg | ss_3v0_105_wcs |
| bias_final | 7.71 uA | ss_3v0_105_bcs |
| insel_ron | 209 ohm | ss_3v0_105_bcs |
| psrr_1m | 30.6 dB | ff_3v6_-40_wcs |

The all-pass at cold fast MOS with slow passives and the follower's phase margin at slow hot MOS are the two figures nearest their limits.

## Second cut, extracted core

With the trim rail, the turned rtrim cells, Rn and the C2 resistor on the code at a unit of Ru/24, and the core extracted with Cx at 3.6 pF, every row holds at the four crossings. The sampled rows take the worst of 20 samples at each crossing (run: `signoff run signoff/crossings.toml` in the CI run named in the README).

| row | worst | where |
|---|---|---|
| gm_uvc | 17.3 dB | ss_3v0_105_wcs |
| gm_uvc_codes | 12.0 dB | ss_3v0_105_bcs, code 0 |
| ap_flat, 20 samples | 0.53 dB | ff_3v6_-40_wcs |
| ap_flat_codes | 0.77 dB | ff_3v6_-40_wcs, code 0 |
| bp_q, 20 samples | 0.995 to 1.006 | |
| psrr_1m, 20 samples | 51.9 dB | ss_3v0_105_wcs |
| psrr_1m_codes | 52.7 dB | ss_3v0_105_wcs |
| pm_follower | 74.5 deg | ss_3v0_105_bcs |
| trim_settle_tran | 16.3 us | ss_3v0_105_wcs |

The all-pass at code 0 with cold fast MOS and slow passives, and the conveyor loop at code 0 with slow hot MOS and fast passives, are the figures nearest their limits. Neither code is the table's choice at those corners.
