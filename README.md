# CruxQuietLDO

CruxQuietLDO is a capless 20 mA linear regulator hard macro on IHP SG13G2. It takes the 3.3 V rail that the chip's logic shares and makes 1.2 V or 1.0 V for an on-chip analog domain loaded with 5 to 40 pF. The pass device is an HV NMOS source follower, so the output pole sits at high frequency and the loop needs no external capacitor. A current-mode bandgap on npn13G2 makes a 0.9 V reference with a 4-bit trim, filtered near 80 Hz below most of its flicker noise and bypassed at power-up and again after a VIN dip, and a test mux brings the filtered reference, the feedback node or a 1/20 load-current monitor to one analog pin. The macro has no logic. Every block is a hand-written SPICE subcircuit in `ip/`, sized from gm/ID tables that `cruxquiet/gmid.py` builds from ngspice sweeps on the kit. The error amplifier and the pass and sense array are drawn by short gdstk scripts in `layout/` from the kit's PCells, and every regulator bench simulates their extraction, merged into one instance for each schematic device, with the pass array's bus resistance computed from the drawn layout.

```
VIN ──┬──────────────────────┬─────────────────────────────┬──────────────┐
      │                      │                             │ drains       │
  bgr_core ◄──► bgr_amp      │          pass_sense: pass ×80, sense ×4    │
      │ ibias outputs        │          gate ──┘    │ VOUT       │ sense  │
  bgr_trim (trim3..0)        │                      │            │        │
      │ vbg                  ea ── gate, Cp+gate_cap├── clamp    imon ────┤
  ref_filter ── vref ──► ea (+)                     ├── load     │ mon_out│
                         ea (−) ◄── fb ◄── divider ◄┘ kelvin    │        │
  test_mux (test_en, test_sel1..0): vref follower | fb via R_iso | mon_out ──► atest
```

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 3.0 to 3.6 V | input rail, shared with 3.3 V logic |
| vss | ground | 0 V | substrate and return |
| vout | output | 1.0 or 1.2 V | 100 uA to 20 mA, 5 to 40 pF on chip |
| sel | input | 0 or VIN | high selects 1.2 V, low selects 1.0 V |
| trim3..trim0 | input | 0 or VIN | binary code, output rises with the code, nominal halfway between 0111 and 1000 |
| test_en | input | 0 or VIN | high enables test mode, 1 MOhm pull-down inside |
| test_sel1, test_sel0 | input | 0 or VIN | 00 filtered reference, 01 feedback node, 10 monitor, 11 open |
| atest | inout | 0 to VIN | high impedance with test mode off |

The top subcircuit is `cruxquiet_ldo vin vss vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest` in `ip/cruxquiet_ldo.sp`. The specification holds from -20 to 85 C.

## Results

The table is written by `python3 -m cruxquiet.results readme` from two runs on clean clones of commit b047f40. The column after extraction is the `signoff run signoff/cruxquiet.toml` that `.ci/run` made there, whose verdict was SIGNOFF OPEN, and in which the error amplifier and the pass and sense array are extracted and merged into one instance for each schematic device (capacitance from the layout, the pass array's bus and Kelvin route resistance computed from it) while the nine undrawn cells stay schematics. The schematic column is `make schematic` on a second clean clone of the same commit, run after it. In the same CI run `signoff/ea.toml` ended in SIGNOFF PASS and `signoff/pass_sense.toml` in SIGNOFF OPEN, each with no DRC error and an LVS match, the latter open on its two sense ratio rows. That `.ci/run`, with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, exited 0 after 1,610 s on 8 cores, which it had to itself. The commits after b047f40 change documents, `signoff/pending` and two comments in `ip/test_mux.sp` only.

Worst is the value nearest its limit over the corners tt, slow_cold and fast_hot, and Where says where the extracted run found it. Rows with samples ran 12 fixed-seed mismatch samples at each corner. Stretch rows gate nothing. The rows from the test sequences on are the project's own. Three planted faults stand: the bandgap's start-up disabled and two array npn wired to the wrong side (circuits, `signoff/cruxquiet.toml`), and a sense unit strapped to the pass plate (layout, `signoff/pass_sense.toml`). The model's rows compare `cruxquiet/model.py`, whose parameters come from block runs of the same corner, with the transistors. Everything not met or not built stands in `signoff/pending`, which CI prints, and the crossings of the ranges, run on 220461b and b047f40, are in `doc/crossings.rst`.

| Row | Limit | Schematic | After extraction | Where | Status |
|---|---|---|---|---|---|
| Output error at 1.2 V, 1 mA, after trim at 27 C, over -20..85 C and 3.0..3.6 V | at least -2, at most 2 | none | 0.80485 % | tt sample 11 | met |
| PSRR at 100 kHz, 20 mA | at least 30 | 43.202 dB | 43.164 dB | tt cload=40p | met |
| Undershoot for a 100 uA to 10 mA load step in 1 us | at most 100 | 54.508 mV | 53 mV | fast_hot cload=40p | met |
| Settling to 1% after the end of the 100 uA to 10 mA edge | at most 2 | 0.006 us | 0.014 us | fast_hot cload=40p | met |
| Load regulation, 100 uA to 20 mA | at most 10 | 0.18534 mV | 0.18534 mV | tt | met |
| Regulator loop phase margin, 100 uA and 20 mA, 5 and 40 pF, both output selections | at least 45 | 80.404 deg | 80.958 deg | fast_hot cload=40p iload=100u vsel=0 | met |
| Quiescent current, 100 uA load, test mode off | at most 160 | 134.32 uA | 134.32 uA | tt | met |
| Load-current monitor ratio error against 1/20, 1 to 20 mA | at least -5, at most 5 | none | 2.8796 % | slow_cold sample 11 | met |
| Output step between adjacent trim codes, rising with the code | at least 0, at most 0.8 | none | 0.76989 % | fast_hot sample 6 | met |
| Margin from the 1.2 V target to the nearer end of the trim range, at 3 sigma | at least 0 | none | 1.6866 % | fast_hot, 3sigma of 12 samples | met |
| Whole regulator after power-up, 1 mA, mid trim code, both selections: output error | at least -3, at most 3 | 0.2138 % | 0.21368 % | tt | met |
| Whole regulator after power-up at every corner, mid trim code: output inside the trim range | at least -6, at most 6 | 0.59163 % | 0.59154 % | slow_cold | met |
| Time after VIN settles until VOUT is within 2% of its final value, 10 us and 1 ms ramps | at most 500 | 39.209 us | 39.276 us | slow_cold ramp=10u | met |
| Highest VOUT during power-up, above its final value | at most 10 | 0.25233 % | 0.25319 % | tt ramp=1m | met |
| Highest collector-emitter voltage of any npn13G2 during power-up | at most 1.5 | 0.7416 V | 0.7416 V | slow_cold ramp=1m | met |
| Error amplifier output high level below VIN, driving the pass device at 20 mA into 1.2 V | at most 350 | 101.93 mV | 101.93 mV | fast_hot | met |
| Bandgap amplifier loop phase margin | at least 45 | 82.805 deg | 82.805 deg | slow_cold | met |
| Monitor loop phase margin, 1 mA and 20 mA | at least 45 | none | 65.319 deg | slow_cold iload=20m | met |
| Model against transistors: PSRR at 100 kHz, 20 mA | at most 3 | 0.563 dB | 0.608 dB | slow_cold | met |
| PSRR at 10 MHz, 20 mA | at least 20 | 20.138 dB | 20.362 dB | fast_hot cload=40p | met (stretch) |
| Output noise 10 Hz to 100 kHz, estimated from .noise | at most 60 | 54.078 uV | 54.081 uV | fast_hot | met (stretch) |
| Largest VOUT move in the test sequences 10 to 01 and 10 to 00, skews up to 1 us, atest forced at 0 V and VIN, and on monitor entry at 100 uA and 5 pF with atest held at 0 and 0.4 V | at most 40 | 16.113 mV | 16.104 mV | tt | met |
| Highest VOUT in the test sequences, against the load's LV rating with margin | at most 1.32 | 1.1991 V | 1.199 V | tt | met |
| Largest vref move in the test sequences, 1% of VREF | at most 9 | 2.0512 mV | 2.0496 mV | tt | met |
| atest leakage with test mode off, atest at 0 V and VIN | at most 10 | 0.56109 nA | 0.56109 nA | fast_hot | met |
| Lowest settled VREF over four start-ups with 3-sigma amplifier offset and mirror error forced in both signs | at least 0.846 | 0.87384 V | 0.87384 V | fast_hot | met |
| Highest VOUT after a 20 mA to 100 uA load release in 20 ns, both selections | at most 1.32 | 1.3119 V | 1.3114 V | slow_cold cload=40p | met |
| Regulator loop gain margin by double injection to 20 GHz, 100 uA and 20 mA, 5 and 40 pF, both output selections | at least 10 | 32.829 dB | 32.039 dB | fast_hot cload=40p iload=100u vsel=0 | met |
| Largest vref move after the 20 mA to 100 uA load release, both selections, 1% of VREF | at most 9 | 7.3001 mV | 4.9964 mV | fast_hot cload=5p | met |
| Clamp loop phase margin by double injection at the clamp's shunt, while it sinks 0.5 and 5 mA pushed into VOUT at a 100 uA load, 5 and 40 pF, with the fast path disarmed | at least 45 | 78.473 deg | 78.066 deg | slow_cold armed=0 cload=40p ipush=500u | met |
| Clamp loop phase margin as above, with the fast path held armed, as it is for the first microseconds of a push | at least 45 | none | none |  | not measured |
| Peak-to-peak VOUT ripple while the clamp sinks a steady 0.5 and 5 mA pushed into VOUT at a 100 uA load, from 20 us after the push. The 10 mV limit, 1% of the lower selection, flags any sustained oscillation | at most 10 | 0.12731 mV | 0.10339 mV | fast_hot cload=40p ipush=5m | met |
| Lowest VOUT from the start of a 0.5 or 5 mA push into VOUT in 100 ns at a 100 uA load. The 1.14 V limit is the bottom of the 5% band at 1.2 V, so the clamp may not pull VOUT out of regulation while it takes the push | at least 1.14 | 1.0104 V | 1.0165 V | fast_hot cload=5p ipush=5m | missed |
| Peak-to-peak VOUT from 1 us after the start of a 0.5 or 5 mA push into VOUT at a 100 uA load, through the armed fast path and its hand-over to the slow amplifier. The 60 mV limit holds the planned step of about 36 mV from the fast trip at 1.224 V to the slow level at 1.26 V with margin, and fails a sustained oscillation such as the 270 mV of the first landing | at most 60 | 787.35 mV | 780.05 mV | slow_cold cload=5p ipush=500u | missed |
| Highest VOUT when 0.5 or 5 mA pushed into VOUT rises in 100 ns at a 100 uA load, against the load's LV rating with margin | at most 1.32 | 2.264 V | 2.2635 V | slow_cold cload=40p ipush=5m | missed |
| Lowest VOUT after sel falls, 100 uA and 20 mA, 5 and 40 pF | at least 0.95 | 0.98131 V | 0.98016 V | slow_cold cload=40p iload=100u | met |
| Highest VOUT after sel rises, 100 uA and 20 mA, 5 and 40 pF | at most 1.32 | 1.207 V | 1.207 V | slow_cold cload=40p iload=100u | met |
| Time from sel falling until VOUT stays within 1% of its new level | at most 20 | 0.37493 us | 0.40008 us | slow_cold cload=40p iload=100u | met |
| Time from sel rising until VOUT stays within 1% of its new level | at most 20 | 0.26225 us | 0.26931 us | slow_cold cload=40p iload=100u | met |
| Time from VIN's return after a dip until VOUT stays within 2% of its level before the dip, 1.2 V, 1.2 kOhm, 40 pF, as the startup row for a first power-up | at most 500 | none | 39.818 us | slow_cold vdip=0 width=100u | met |
| Highest VOUT from the start of a VIN dip, against the load's LV rating with margin | at most 1.32 | none | 1.2089 V | slow_cold vdip=0 width=100u | met |
| Reference filter re-arm window below vbg at 3 sigma, vref forced: above the up to 1.3% that the simulator's shunts leave between vref and vbg at rest, and under 4%, so that a dip ending just inside the window leaves VOUT within 4% while the filter settles | at least 2, at most 4 | 3.6917 % | 3.6917 % | fast_hot, 3sigma of 12 samples | met |
| Reference filter re-arm window above vbg at 3 sigma, vref forced, as the lower edge | at least 2, at most 4 | 2.2677 % | 2.2677 % | slow_cold, 3sigma of 12 samples | met |
| Feedback node before trim at code 1000, 27 C, 3.3 V, against 0.900 V, within the plan's pre-trim budget | at least -4.5, at most 4.5 | none | -1.8681 % | fast_hot sample 6 | met (stretch) |
| Model: output error at 1.2 V after the production trim on the model at 27 C and 3.3 V, at -20 and 85 C and 3.0 and 3.6 V | at least -2, at most 2 | -0.4227 % | -0.4227 % | tt | met |
| Reference follower loop phase margin in mode 00, with the tester's 100 pF on atest and with atest open | at least 45 | 86.87 deg | 86.87 deg | fast_hot | met |
| Monitor current with test mode off | at most 1 | 0.0016519 uA | 0.0016519 uA | fast_hot | met |
| atest in mode 01 at 1.2 V, 1 mA, 40 pF, read at the trim procedure's wait after a lone code move of 15 steps up, 15 steps down and one step (0111 to 1000): distance from its settled value at the new code. The 0.07% limit is a tenth of a 0.72% step | at most 0.07 | 0.061285 % | 0.061093 % | slow_cold move=1 | met |

## Getting started

The project needs these tools on the machine: the `signoff` command (the project's sign-off, which brings Magic and netgen for extraction and LVS), ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout for the kit's PCells, GNU make, and Python 3 with its venv module. The Makefile makes a venv under `build/` with the packages of `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine.

```
make powerup    # power-up of the macro at typical, prints VOUT at 1.2 V and 1.0 V
make check      # the project's tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what CI needs and runs `make check`. While designing, one bench at one corner runs with `signoff sim signoff/cruxquiet.toml BENCH --corner tt` (add `--schematic` to skip the extraction). Longer runs stay outside CI: `make schematic` (every bench on the schematics, for the results table), `make trim-samples`, `make imon-samples`, `make model-dies` (the production trim on 10,000 model dies), `make crossings` and `make curves` (the datasheet's curves in `doc/plots/`, from runs under `build/signoff/curves/`, with the model bench's rejection beside the transistors'). `make datasheet-table`, `make block-diagram`, `make layout-pins` and `make layout-plot` write the datasheet's generated parts.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE file a block, and the levels `bgr`, `regulator` and `cruxquiet_ldo` |
| `layout/` | the gdstk scripts of the two drawn cells, the PCell step, the finger merge and the layout plot |
| `benches/` | ngspice decks, one a bench, and the common pin fixture |
| `cruxquiet/` | gm/ID tables, the measurements behind the benches, the regulator model and its bench, the trim procedure with its tester back ends and bench, the model dies, the results tables and plots |
| `signoff/` | the three configurations, the copy of the locked limits and the pending list |
| `crossings/` | the crossing corners, run outside CI by `make crossings` |
| `curves/` | the decks that only the datasheet's curves need, run outside CI by `make curves` |
| `tests/` | tests of the measurements, the model, the trim procedure and the scripts, the two circuit faults and cases |
| `doc/` | datasheet, design review, crossings and the design failure notes |
