# kabquadsizer

kabquadsizer sizes a fully differential, stray-insensitive switched-capacitor biquad on SKY130. It takes a biquad specification (f0, Q, centre gain and clock) and is to return the capacitor ratios in whole MIM units, an OTA with its switched-capacitor CMFB, and the SPICE netlist, GDS and LEF of every cell, all drawn from one typed description of each cell. The devices are nfet_01v8, pfet_01v8 and cap_mim_m3_1 from the sky130A PDK.

The tool is built in parts. At present it sizes the capacitor ratios of a specification in whole units, draws the transmission gate and the MIM unit capacitor, and takes both cells through DRC, LVS, extraction and the LEF check. Every part that is not built yet, and every specification row that no bench measures yet, is listed in `signoff/pending` with its reason.

## Use

```
make         # builds every view of every cell, the ratios of designs/bp1k.toml and the documents into build/
make check   # runs the Rust and Python tests, the z-domain checks, and then signoff on what was just built
```

Both commands create `.venv` and install `requirements.txt` into it on first use. `make check` is the test command that CI runs, through `.ci/run`. It fails when signoff fails.

The binary can also be run on its own.

```
kabquadsizer ratios SPEC [--out DIR]
```

It prints the capacitor table of the specification file SPEC, in units and fF for one half of the differential circuit, with the exact f0, Q and gain of the whole-unit design, and writes `<design>/ratios.toml` under DIR (build by default). The design is named after the file's stem. doc/ratios.rst gives the transfer function, the search and the keys of the specification file. A bad specification gets one error line naming the key and exit status 2. A specification that no design within the unit limit meets gets one error line and exit status 1. Neither writes anything.

```
kabquadsizer build [--out DIR] [--set KEY=VALUE]...
```

It writes `spice/`, `gds/` and `lef/` under DIR (build by default). Every view is rendered in memory first, so a refused parameter or shape leaves nothing behind. A bad parameter gets one error line and exit status 2.

| key | meaning | default |
|---|---|---|
| tgate.wn | nfet width, um | 0.42 |
| tgate.wp | pfet width, um | 0.84 |
| tgate.l | channel length of both, um | 0.15 |
| tgate.nmos, tgate.pmos | device names, nfet_01v8 and pfet_01v8 only | |
| mimunit.side | capm side, um | 5 |

```
kabquadsizer lut [--limits FILE] [--out DIR] [--jobs N] [--ngspice PATH]
```

It sweeps nfet_01v8 and pfet_01v8 in ngspice at every `[[corner]]` of the limits file (`signoff/biquad.limits.toml` by default) and writes one gm/ID table per device and corner, such as `nfet_01v8_tt.tsv`, under DIR (`build/lut` by default). Each sweep is one single-threaded ngspice process in its own run folder, `run/<device>_<corner>/` under DIR, which keeps the deck and the log. Up to N processes run at once, one per processor by default. The kit is found through `$PDK_ROOT`. The process of a corner must be one of the kit's sections tt, ss, ff, sf or fs, and its `res` and `cap` keys are ignored. Bad arguments or a bad limits file get one error line and exit status 2. A missing kit or a failed sweep gets one error line, naming the file and its first offending line, and exit status 1. ngspice carries on after most errors, so a sweep counts as failed when its log holds an error line or its output has a missing row, an off-grid bias, a number that is not finite, or a drain current that is not positive. When any sweep fails, everything that the command wrote is removed again.

Each table is tab-separated text. It opens with `#` lines that name the generator, the kit's open_pdks commit, the device, the corner and the swept width, then a line of column names, then one row per grid point. Every device is swept at one finger of 2 um, at lengths of 0.5, 1, 2, 4 and 8 um, and the biases are source-referenced magnitudes, so that vgs is VSG for the pfet.

| column | unit | grid or meaning |
|---|---|---|
| l_um | um | 0.5, 1, 2, 4, 8 |
| vgs | V | 0 to 2 in 20 mV steps |
| vds | V | 0.05 to 2 in 50 mV steps |
| vsb | V | 0 to 1.2 in 0.1 V steps |
| id_w | A/um | drain current over width |
| gm_id | 1/V | gm over drain current |
| gds_id | 1/V | gds over drain current |
| vt | V | threshold voltage |
| cgg_w, cgs_w, cgd_w, cdd_w | F/um | capacitances over width, cgs and cgd as positive values |

`kabquadsizer::gmid` loads the tables. A lookup is made at one of the table lengths exactly, because the kit's models are binned in length, and is interpolated trilinearly in vgs, vds and vsb, with ln(id_w) in place of id_w across vgs and vsb, where the current is exponential in weak inversion, and id_w itself across vds, where it is close to linear in triode. A point outside any axis is refused. At five test points halfway between grid values, in weak and strong inversion, in triode and at the saturation edge, the interpolated id_w and gm_id agree with a fresh ngspice operating point within 1 % (`tests/lut.rs`). The pfet's gm/ID is not monotonic in moderate inversion at tt and ff, where it rises again by up to 0.2 /V at tt (near 18 /V) and 1.2 /V at ff (between 20 and 23 /V). A gm/ID target there is met at more than one vgs, and the lookup returns the lowest.

## Cells

| cell | port | layer | description |
|---|---|---|---|
| tgate | a, b | met1 | the two switched terminals |
| | g, gb | met1 | nfet gate and pfet gate, driven in antiphase |
| | vdd | met1 | pfet body (n-well tap) |
| | vss | met1 | nfet body (p-tap) |
| mimunit | top | met4 | top plate, to the virtual-ground side |
| | bot | met3 | bottom plate |

## Checks

| command | what it holds |
|---|---|
| `make lut` | the gm/ID tables in `build/lut`, which the Rust tests read |
| `make test` | the Rust unit and command-line tests, and the Python tests of `model/` |
| `make acceptance` | the z-domain model in `model/`, written apart from the Rust code, agrees with `build/bp1k/ratios.toml` and with its specification on f0 and Q within 1 % and on the gain within 0.1 dB |
| `make cases` | the same for every specification in `tests/cases/`; a case listed in `signoff/pending` as `sizer:zdomain-case:NAME` is a known miss |

`make bench-lut` runs the sweeps of `make lut` three times into `build/bench-lut` and prints the wall, user and system time of each run and the median wall time. It is not part of `make check`.

`tests/cases/bad/` and `tests/cases/refused/` hold specifications that must be refused, each with the text of its error line in its first line.

The committed netlists in `spice/` and abstracts in `lef/` are written by `kabquadsizer build` and say so in their first line. Signoff holds them equal to a fresh build, so they are regenerated with `make` and committed, never edited. GDS stays in build/.

## Sign-off

The project is signed off by `signoff`, a tool that this machine provides and the project does not contain. `signoff run signoff/biquad.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, the LEF check, the rebuilt-view check and the specification rows, and compares the limits with the locked copy. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not signed off, and no release is made while that list holds a row.

## Tools

| tool | used for | version on this machine |
|---|---|---|
| Rust (cargo) | the crate, with gds21 0.2, lef21 0.2, clap 4 and toml 0.5 | 1.95 |
| signoff | sign-off | 1.6c |
| Magic | DRC and extraction, through signoff | 8.3.629 |
| netgen | LVS, through signoff | 1.5.321 |
| KLayout | DRC with the kit's deck, through signoff | 0.30.8 |
| ngspice | benches, through signoff, and the unit-capacitance test | 45 |
| Python 3 | docutils for the documents, numpy and scipy for the z-domain model, in `.venv` | 3.11 or 3.13 |

`.ci/run` installs any missing Debian package and runs `make check`, which installs the Python packages of `requirements.txt` into `.venv`. The PDK is expected at `$PDK_ROOT` (sky130A).
