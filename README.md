# aursar

aursar is a Tcl sizing tool for high-speed SAR ADCs on IHP SG13G2, built around the kit's sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is proved on one converter, sar8, an 8-bit differential asynchronous SAR ADC with top-plate sampling, a binary cap_cmim DAC, vdd and vss as references, and an attenuation capacitor Catt that sets the full scale. The converter is sized, drawn and signed off in this repository.

## Commands

| Command | Action |
|---|---|
| `make` | builds the tables, the sizes, the schematics, netlists and layouts of sar8 and runs `signoff run signoff/sar8.toml` |
| `make test` | builds the netlists and layouts and runs the test suites under tests/ |
| `make tables` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner in build/tables |
| `make size` | derives the sizes of sar8 from specs/sar8.tcl and the tables into build/size/sar8.tcl and build/size/sar8.param |
| `make schematics` | writes the schematics and symbols of the comparator, the sampling switch, the array, the logic and the whole converter into xschem/ |
| `make netlists` | writes the simulation netlist and the CDL of each schematic through xschem into build/netlist |
| `make predictions` | holds the tool's tracking time constant, kT/C noise, beta and gate delay to ngspice |
| `make lvs-klayout` | compares the comparator with the kit's own KLayout LVS deck |
| `make guard-ring-check` | checks the comparator's substrate guard ring |
| `make fft-check` | runs the fft bench on the schematic at ss_hot and says whether SNDR lies below the 44 dB of the specification |

`make test` ends with a line of the form `N passed, N failed`. Its test files run four at a time, and tests/fft_split.test alone runs two simulations of the whole converter of about ten minutes each.

## Tools

The project needs these tools on the PATH: ngspice 45, xschem 3.4, KLayout 0.30, Magic, Netgen, Tcl 8.6 and `signoff`. The kit must be installed as $PDK_ROOT/ihp-sg13g2. `signoff` is the project's sign-off: it runs the kit's DRC, the layout-versus-schematic comparison, the extraction and the benches on the extracted netlists over the corners of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

CACE is not used yet, because no cell has a datasheet. The benches are plain ngspice decks.

## Status

| Cell | Schematic | Layout | Signed off |
|---|---|---|---|
| sar8_comparator | xschem/sar8_comparator, from the tool's sizes | layout/sar8_comparator.py, from the tool's sizes | drc, lvs, pex with wiring resistance, the comparator noise row and the project's decision-time row, at tt, ss_hot and ff_cold; the decision row at -40 and 27 C misses at ss and stands in signoff/pending |
| sar8_switch | xschem/sar8_switch, from the tool's sizes | not yet | no; its schematic meets the tracking row and misses the switch-stress row by about 50 mV |
| sar8_dac | xschem/sar8_dac, from the tool's sizes | not yet | no; its schematic meets the dnl and inl rows over 40 samples, the settling row and the beta prediction row |
| sar8_logic | xschem/sar8_logic, from the tool's sizes (the second logic) | not yet | no; its schematic meets the logic, settling and conversion_prediction rows at tt, ss_hot and ff_cold, and with the comparator's extracted netlist in the loop the loop and loop_complete rows there and at -40 and 27 C for each process corner, and the threshold rows at -40 and 27 C; at ss_hot an input within 0.1 uV of a threshold leaves a decision open, and the threshold_hot and threshold_complete_hot rows miss (signoff/pending) |
| sar8 | xschem/sar8, from the tool's sizes, with the decoupling | not yet | no; with the comparator's schematic it meets the sample_rate, sndr, power, droop and tracking_top rows at tt, ss_hot and ff_cold, and the switch stress on the whole converter misses by about 50 mV as on the switch alone (signoff/pending) |

The figures of the whole converter on the schematic, from the fft bench of `signoff run signoff/sar8.toml` on commit ff13cfb, are given in the table below (the document sar8 converter gives the method and the other figures). They are taken at ngspice's default tolerance with a largest step of 20 ps. At reltol = 1e-4 the codes at ss_hot are the same, and 1 and 3 codes of 64 are 1 LSB apart at tt and ff_cold, with SNDR 47.54 and 47.97 dB there (sar8 converter, Tolerance, and signoff/pending).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fs_msps | 50 | 50 | 50 |
| sndr_db | 47.37 | 45.43 | 48.19 |
| sfdr_db | 54.02 | 48.09 | 53.51 |
| enob | 7.577 | 7.254 | 7.713 |
| power_mw | 0.5370 | 0.5154 | 0.5823 |
| droop_mv | 1.889 | 1.346 | 2.277 |

The documents in doc/ describe the sizing tool with its specification keys, tables and derivations (Sizing tool), the comparator (sar8 comparator), the sampling switch and the array with their benches (sar8 front end), the logic with its bench and its timing budget (Logic), the loop and threshold benches (Loop bench), and the whole converter with its decoupling and the fft bench (sar8 converter). The review of the plan and what covers each finding is kept in Design review of the sar8 plan, and the cost of a CI run in CI budget. The CI run (`.ci/run`) of c654d4c passed on a clean clone with 590 tests and SIGNOFF OPEN, and took 75.1 minutes on the 8 cores of this machine, over the 60 of the plan (CI budget, and signoff/pending).
