# Model parameter files

`model_params_wide.json` and `model_params_narrow.json` are set by hand from the architecture's plan, not taken from a simulation. The pytest cases of the behavioural model use them, and `make model` runs the model on them.

| Values | Source in the architecture |
|---|---|
| cs1_a, cs1_b | 0.75 pF halves, drawn 1 sigma apart (6.3e-4, from 1 % / sqrt(area in um2) on 500 um2 each) |
| ci1, cg, cs2, ci2, cu, c1, c2, cth | Capacitors table |
| cp1, cp2 | 0.1 pF from the budget, 0.05 pF assumed for OTA2 |
| csum_a, csum_b | 0.32 pF, the preamplifier load that makes about 770 fF a sum |
| ota1_gain, ota1_gain_swing_end | 60 dB design gain at mid swing, 55 dB binding gain at the ends |
| ota2_gain, ota2_gain_swing_end | 40 dB budget at mid swing, 36 dB assumed at the ends |
| ota1_unity_hz, ota2_unity_hz | GBW 200 and 130 MHz times feedback factors 0.6 and 0.59, times 2/5 in the narrow mode |
| ota1_slew_v_per_s, ota2_slew_v_per_s | 150 V/us a side (300 V/us differential) for OTA1, 100 V/us a side assumed for OTA2, times 2/5 in the narrow mode |
| ota1_noise_v2, ota2_noise_v2 | half of the input kT/C of Cs1 and Cs2 at 125 C, the budget's OTA noise factor of 1.5 |
| offset_a, offset_b | the 0.028 of Vref budget at y, one sigma, of opposite sign |
| dead_time_s | 1 ns gap plus 1 ns decision in the wide mode, 3 ns assumed in the narrow mode at 2/5 current |
| temp_c, vref_v | 125 C, 0.5 V |

# Extraction cases

`fingers_magic.spice` is written in the form of Magic's extraction of a made-up cell `top`, and `fingers_schematic.spice` with `fingers_block.spice` is that cell's schematic. The pytest cases of `inis_dual.fingers` use them: fingers of one transistor in both orientations and with unequal end areas, fingers that differ in bulk, gate or width, a device on port nets only, and a MIM capacitor that takes its schematic name.
