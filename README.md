# kabquadsizer

kabquadsizer sizes a fully differential, stray-insensitive switched-capacitor biquad on SKY130. It takes a biquad specification (f0, Q, centre gain and clock) and is to return the capacitor ratios in whole MIM units, an OTA with its switched-capacitor CMFB, and the SPICE netlist, GDS and LEF of every cell, all drawn from one typed description of each cell. The devices are nfet_01v8, pfet_01v8 and cap_mim_m3_1 from the sky130A PDK.

The tool is built in parts. At present it sizes the capacitor ratios of a specification in whole units, builds gm/ID tables of both devices and on-resistance tables of the unit transmission gate from its own ngspice sweeps, sizes the switches of the switched capacitors by their settling in a phase, sizes the OTA, its switched-capacitor CMFB and the bias cell from them, predicts the analog supply current, and draws the transmission gate, the MIM unit capacitor, the OTA, the CMFB, the bias cell, the clock generator and the two capacitor arrays in common centroid. All eight cells pass DRC, LVS, extraction and the LEF check, and the z-domain model on the arrays' extracted capacitance meets the tool's f0 and Q. It also writes the netlist of the whole biquad, with its clock generator, its two capacitor arrays and the switch network, and the response and supply benches measure f0, Q, the gain at f0 and the supply current of that schematic at every corner. The tool predicts OA2's loop gain, unity-gain frequency, phase margins, CMFB loop margin and settling time from its tables and the drawn wiring of the ota and cmfb, and the loopgain, cmloop and settling benches hold the extracted OTA, with its capacitors as unit cells and without the wiring of the drawn arrays, to those predictions at every corner. The OTA's DC gain is held to the ota_gain row on its extracted netlist at every corner, and the bias bench holds the output common mode and the bias current of the extracted bias cell, OTAs and CMFBs together. Every part that is not built yet, and every specification row that no bench measures yet, is listed in `signoff/pending` with its reason.

## Use

```
make         # builds every view of every cell, the ratios of designs/bp1k.toml and the documents into build/
make check   # runs the Rust and Python tests, the z-domain and layout checks, and then signoff on what was just built
```

Both commands create `.venv` and install `requirements.txt` into it on first use. `make check` is the test command that CI runs, through `.ci/run`. It fails when signoff fails.

The binary can also be run on its own.

```
kabquadsizer ratios SPEC [--out DIR]
```

It prints the capacitor table of the specification file SPEC, in units and fF for one half of the differential circuit, with the exact f0, Q and gain of the whole-unit design and the CMFB's Cs and Cr with the share of a common-mode error that they correct per period, and writes `<design>/ratios.toml` under the `--out` folder (build by default). The design is named after the file's stem. It needs nothing but the specification, so it runs in any folder and before `lut`. It also gives the peak of V1 for each half at the full scale of the optional key `full_scale_mvpp` (400 mVpp differential at the output by default) and holds it to the ±0.55 V swing of OA1. A design whose V1 passes that swing is refused with one error line that names the peak, the full scale and the largest full scale that fits, and exit status 1, unless the specification sets `v1_scaling = true`, which lets the tool multiply C4 and C8 by the fewest whole times that fit. The table then says that C8 differs from C7. doc/ratios.rst gives the transfer function, the search, the V1 check and the keys of the specification file. A bad specification gets one error line naming the fault and exit status 2, and a specification that no design within the unit limit meets gets one error line and exit status 1. Neither writes anything.

```
kabquadsizer size SPEC [--lut DIR] [--limits FILE] [--out DIR]
```

It sizes the OTA for the loads of the specification's design, from the gm/ID tables in the `--lut` folder (`build/lut` by default) at every corner. It prints the device table, the figures at each corner, the devices of the bias cell and the predicted analog supply current at each corner against the specification's 4 uA, and then the predictions of OA2's loops: the DC loop gain, unity-gain frequency and phase margins in both phases, the CMFB loop's phase margin and the 0.1 % settling time of a full-scale step and of a small one, with the wiring of the drawn ota and cmfb, and the zero of the Miller branch against the output pole and the crossover of each phase. A corner where a small step misses the plan's 3.5 us gets a line of its own, and that is reported, not refused. A line holds V1's peak against the largest swing at which the OTA keeps its gain at every corner, and a design whose V1 passes it is refused. Then it prints the block's predictions at each corner: f0, Q and the gain at f0 from a charge model of both phases in which each OTA has the DC gain and gm/Cc of its sizing there, and the supply current at the corner's own vdd, which `<design>/predictions.toml` holds in its `[block.<corner>]` tables (doc/biquad.rst, Predictions). Last it prints the switch of each switched capacitor (C5 to C8 where present, and Cr), sized from the tgate tables in the same folder so that 5·R·C of its charging path fits in a phase (doc/switches.rst). It writes `<design>/ota.toml`, `<design>/predictions.toml` and `<design>/switches.toml`, which holds a `[switch.<capacitor>]` table for each switch, under the `--out` folder (build by default). doc/ota.rst gives the circuit, the requirements, the search and the figures of bp1k, and doc/cmfb_bias.rst the CMFB, the bias cell and the supply current. A bad specification or limits file gets one error line and exit status 2. Missing or broken tables, a specification with no whole-unit capacitor design, no sizing that meets the requirements, and a switch that would need more than 16 unit tgates get one error line and exit status 1. Neither writes anything.

The corners of `size`, `build` and `lut` are the `[[corner]]` tables of `signoff/biquad.limits.toml` as it was when the binary was built, which `include_str!` carries into it, so these commands also run outside the project's root. `--limits FILE` reads the corners from FILE instead.

```
kabquadsizer build [--out DIR] [--set KEY=VALUE]... [--spec SPEC [--lut DIR] [--limits FILE]]
```

It writes `spice/`, `gds/` and `lef/` under DIR (build by default) for tgate, mimunit and cmfb. With `--spec` it also sizes the OTA and the switches as `size` does, for the loads of the cmfb that it draws, writes the netlist, GDS and LEF of the ota and the bias cell, writes `<design>/predictions.toml` and `<design>/switches.toml` as `size` does, and fails with exit status 1 when the drawn tgate is narrower than the switches of Cr need. Then it sizes the clock generator's drivers for the heaviest phase line and writes the netlist, GDS and LEF of clkgen, writes the netlist, GDS and LEF of caparray1 and caparray2, and writes the netlist of biquad, which has no layout yet. It fails with exit status 1 when the drawn mimunit differs from the specification's unit. doc/biquad.rst describes the block and doc/caparray.rst the arrays. doc/ota.rst describes the OTA's layout. Every view is rendered in memory first, so a refused parameter or shape leaves nothing behind. A bad parameter gets one error line and exit status 2, and the sizing fails as `size` does.

| key | meaning | default |
|---|---|---|
| tgate.wn | nfet width, um | 0.42 |
| tgate.wp | pfet width, um | 0.84 |
| tgate.l | channel length of both, um | 0.15 |
| tgate.nmos, tgate.pmos | device names, nfet_01v8 and pfet_01v8 only | |
| mimunit.side | capm side, um | 5 |
| cmfb.cs | sense capacitor Cs of the CMFB on each output, units; at least 4 Cr | 4 |
| cmfb.cr | refresh capacitor Cr of the CMFB on each output, units | 1 |

```
kabquadsizer lut [--limits FILE] [--out DIR] [--jobs N] [--ngspice PATH]
```

It sweeps nfet_01v8 and pfet_01v8 in ngspice at every corner and writes one gm/ID table per device and corner under DIR (`build/lut` by default). At each corner it also measures the on-resistance of the unit tgate from 0.1 V to vdd − 0.1 V and writes it to `tgate_<corner>.tsv`. Each sweep runs in its own folder, `run/<device>_<corner>/` or `run/tgate_<corner>/` under DIR, which keeps the deck and the log, and up to N sweeps run at once, one per processor by default. Bad arguments or a bad limits file get one error line and exit status 2, and a missing kit or a failed sweep gets one error line and exit status 1, after which everything that the command wrote is removed again. doc/ota.rst describes the gm/ID tables and their lookup, and doc/switches.rst the tgate tables.

## Cells

| cell | port | layer | description |
|---|---|---|---|
| tgate | a, b | met1 | the two switched terminals |
| | g, gb | met1 | nfet gate and pfet gate, driven in antiphase |
| | vdd | met1 | pfet body (n-well tap) |
| | vss | met1 | nfet body (p-tap) |
| mimunit | top | met4 | top plate, to the virtual-ground side |
| | bot | met3 | bottom plate |
| ota | inp, inn | met3 | differential input, common mode at 0.9 V |
| | outp, outn | met3 | differential output |
| | vcmfb | met3 | gate of both output sinks, from the CMFB |
| | vbn | met3 | gate of the tail, from the bias cell |
| | vdda | met3 | supply |
| | vssa | met3 | ground |
| cmfb | outp, outn | met3 | outputs of its OTA, sensed |
| | vcmfb | met3 | control node, to the ota's vcmfb |
| | vcm, vbcm | met3 | common-mode reference and the bias cell's sink gate voltage |
| | p1, p1b, p2, p2b | met3 | the two phases and their complements |
| | vdda, vssa | met3 | wells of the switches |
| bias | ibias | met3 | 100 nA into the pin; its voltage is vbn, the gate of both tails |
| | vcm | met3 | common-mode reference, to the cascodes |
| | vbcm | met3 | sink gate voltage for the CMFBs, from the replica of the output stage |
| | vdda, vssa | met3 | supply and ground |
| clkgen | clk | met3 | clock, phase 1 while it is high |
| | p1, p2 | met3 | early phases, to the top-plate switches and both CMFBs |
| | p1b, p2b | met3 | complements of the early phases, to the pfets of the same switches |
| | p1d, p2d | met3 | delayed phases, to the bottom-plate switches |
| | p1db, p2db | met3 | complements of the delayed phases, to the pfets of the bottom-plate switches |
| | vddd | met3 | supply of the drivers and pfet bodies |
| | vssa | met3 | ground and nfet bodies |

Each array has the top and bottom plate of every capacitor in each half (c2p_top, c2p_bot, c2n_top and so on) as met3 pins, the top plates on buses above the array and the bottom plates on buses below it, and vssa, which takes the dummies. biquad has a netlist only. Its ports are inp, inn, outp, outn, vcm, ibias, clk, vdda, vssa and vddd, as doc/biquad.rst gives them.

## Crate

The modules of `src/` depend only downwards. At the bottom are `tech` (the kit's layers, rules and MIM spread), `layout`, `circuit` and `spec` (the specification file and, in `spec::corners`, the corners). The characterisation sits above them: `transmission_gate` holds the unit tgate's devices and netlist, which the sweep and the cell share, then `gmid`, `ron` and `lut`, which runs both sweeps. Above come `ratios` (the capacitor search, and the CMFB's Cs and Cr in `ratios::cmfb`), `sizing`, `cells`, `views` and `main`. Within `sizing`, `network` holds the loads of OA2 that `settling` and `predictions` share. tests/layers.rs holds every `crate::` and `super::` path of `src/` to this order.

## Checks

| command | what it holds |
|---|---|
| `make lut` | the gm/ID and tgate tables in `build/lut`, which the Rust tests, `size` and `build --spec` read |
| `make sizing` | the OTA of bp1k sized from those tables into `build/bp1k/ota.toml` |
| `make test` | the Rust unit and command-line tests, and the Python tests of `model/`, `checks/` and `benches/`; among them, tests/guard_ring.rs compares the guard ring that the check reports with the one the generator drew, tests/sizing.rs runs the ota bench and variants of it in ngspice and compares the DC gain, the gain at the swing ends, the supply current and the loop of OA2 with the sizing, and tests/cmfb_bias.rs runs the bias bench at tt on the committed netlists and compares every branch current and the supply current with the prediction, measures the shortfall of the replica's stack at every corner, and holds the committed cmfb and bias netlists to kit devices and the project's own cells, tests/tracking.rs runs the ota bench's operating point at every corner and holds the nulling pfet's resistance times gm of the output pfet to the sizing, and shows that a replica with twice its current fails that comparison, tests/tgate_ron.rs charges 1 pF through the committed tgate at tt and compares its time constant with the table's Ron at 0.9 V, tests/predictions.rs holds the predictions to hand calculations and the wiring estimates to Magic's extraction, tests/biquad.rs holds spice/biquad.spice to kit devices and the project's own cells, the unit count of every capacitor to the design and every switch to its phase, benches/tests/test_response.py holds the fit to records made from known difference equations, and benches/tests/test_second_method.py compares the loopgain and settling benches at tt with the ota bench's gain times the capacitive feedback factor and with a single-pole estimate, and the supply bench at tt with the sizing's supply current |
| `make acceptance` | the z-domain model in `model/`, written apart from the Rust code, agrees with `build/bp1k/ratios.toml` and with its specification on f0 and Q within 1 % and on the gain within 0.1 dB |
| `make cases` | the same for every specification in `tests/cases/`; a case listed in `signoff/pending` as `sizer:zdomain-case:NAME` is a known miss |
| `make guard-ring` | the KLayout script `checks/guard_ring.py` finds the input pair of `build/gds/ota.gds` from the nets labelled inp and inn, and requires one closed p+ tap ring on vssa around it; its own tests in `checks/tests/` run in `make test` |
| `make layout-ratios` | `signoff extract` writes the extracted netlists of mimunit and both arrays into `build/extracted`, `checks/layout_ratios.py` runs the z-domain model on each half's capacitance and on the differential reading and requires f0 and Q within 0.5 % of `build/bp1k/ratios.toml`, and `checks/tests/extracted_arrays.py` compares the reading of C6 with 11 extracted mimunits and of C2 with 80 kit units |
| `make centroid` | `checks/centroid.py` finds every unit of both arrays' GDS and its nets from the pin labels, and holds each capacitor's centroid to the array's centre, each half of four units or more to half a pitch, the halves to mirror images and the counts to `ratios.toml` |

`make bench-lut` runs the sweeps of `make lut` three times into `build/bench-lut` and prints the wall, user and system time of each run and the median wall time. It is not part of `make check`.

`tests/cases/bad/` and `tests/cases/refused/` hold specifications that `ratios` must refuse, and `tests/cases/refused_switches/` one whose switches `size` must refuse, each with the text of its error line in its first line.

The committed netlists in `spice/` and abstracts in `lef/` are written by `kabquadsizer build` and say so in their first line. Signoff holds them equal to a fresh build, so they are regenerated with `make` and committed, never edited. GDS stays in build/.

## Sign-off

The project is signed off by `signoff`, a tool that this machine provides and the project does not contain. `signoff run signoff/biquad.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, the LEF check, the rebuilt-view check and the specification rows, and compares the limits with the locked copy. Its configuration starts every ngspice run with `set num_threads=1`, because ngspice otherwise starts a second OpenMP thread that only spins. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not signed off, and no release is made while that list holds a row.

## Loop and settling benches

Three benches measure OA2 in a copy of its circuit built from unit capacitors against the predictions: loopgain (the differential loop in phase 1 and phase 2, broken by a probe at both outputs), cmloop (the common-mode loop with the CMFB sensing, broken at vcmfb) and settling (a full-scale step in phase 2). `benches/decks.py` writes their decks from `build/bp1k/ratios.toml` and `build/bp1k/predictions.toml`, `make decks` puts them in `build/benches/`, and signoff holds the committed copies in `benches/` equal to them. A post script in `benches/` reads each run's data and prints the figures and their ratios to the predictions of the corner. doc/ota.rst describes the probes and gives the predictions and the measurements side by side.

## Block benches

The response bench drives the biquad schematic with a burst of 1.2 V differential for eight clock periods, from the settled state, and samples the differential output once per clock period at the end of phase 2. `benches/response.py` fits a third-order difference equation to the 108 samples, takes f0_hz and q from its complex pole pair and gain_db from the whole equation at the specification's f0, and fits again without the last fifth of the window: a run whose f0, Q or gain moves by more than 0.2 %, 1 % or 0.02 dB fails, and the moves are printed as fit_drift_f0_pct, fit_drift_q_pct and fit_drift_gain_db. The supply bench prints idd_ua, the mean of the vdda current and IBIAS over ten whole clock periods with the input at vcm, and iddd_ua, the mean vddd current. Until the block has a layout, signoff runs both on the schematic and judges each row's `/schematic` item. `benches/coherent.py` drives the same netlist with held sines at f0 and f0 (1 ± 1/(2Q)), after a lead-in of at least six time constants of the filter, and sets f0, Q and the gain through the three beside the response bench's fit. It exits 1 where they differ by more than 0.5 %, 2 % or 0.05 dB. Each run also records V1, and the script prints V1 over the input at each frequency and V1's peak for each half at the specification's full scale. It takes the corner and, optionally, a mismatch seed on its command line, reads that corner's models, temperature and supply from `signoff/biquad.limits.toml`, turns the kit's mismatch on for a seed as signoff does, and compares with a response record of the same corner and seed. It runs outside `make check`. doc/biquad.rst gives the figures and the runs that made them.

## Clock generator bench

The clkgen bench drives the extracted clkgen alone, with the gates of the block's tgates on each pair of phase lines and 10 fF of wiring on each line, and prints both non-overlap gaps, both early-to-delayed falls, both phase lengths, the 10 to 90 % edges of every line with the slowest as edge_ns, and the vddd current. `benches/clkgen_deck.py` counts the tgates through `spice/biquad.spice` and the cmfb and writes `benches/clkgen.sp`, which `make decks` also writes into `build/benches/` for signoff to compare. The project's own rows on cell clkgen hold the gaps and the early-to-delayed falls to 2 ns and the phases to 4.8 us. doc/biquad.rst gives the figures at tt, ss and ff and the edge, which misses.

## Tools

| tool | used for | version on this machine |
|---|---|---|
| Rust (cargo) | the crate, with gds21 0.2, lef21 0.2, clap 4, toml 0.5 and serde_json 1 | 1.95 |
| signoff | sign-off | 1.6c |
| Magic | DRC and extraction, through signoff | 8.3.629 |
| netgen | LVS, through signoff | 1.5.321 |
| KLayout | DRC with the kit's deck, through signoff | 0.30.8 |
| ngspice | benches, through signoff, and the unit-capacitance test | 45 |
| Python 3 | docutils for the documents, numpy and scipy for the z-domain model, the klayout module for the guard-ring check, in `.venv` | 3.11 or 3.13 |

`.ci/run` installs any missing Debian package and runs `make check`, which installs the Python packages of `requirements.txt` into `.venv`. The PDK is expected at `$PDK_ROOT` (sky130A).
