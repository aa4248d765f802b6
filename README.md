# UPTIC

UPTIC characterises sky130_fd_sc_hd cells with ngspice and writes Liberty (NLDM) at the supplies our sensor chip uses, which the kit does not ship. Every number in a library comes from our own ngspice runs on the kit's transistor netlists; only the header attributes that must match the kit (thresholds, slew derate, units) are copied from the kit's tt Liberty, by name.

This release characterises eight cells of sky130_fd_sc_hd at tt_025C_1v80 and tt_025C_1v20: the combinational inv_1, buf_8, nand2_1, mux2i_1, a2bb2o_2, o311ai_1 and fa_1, and the three-state buffer ebufn_2 with its enable and disable arcs. It writes a Verilog model with `specify` paths for each. Every table is made with one input shape, the driver waveform that `uptic waveform` takes from an inv_1 chain of fanout four at tt_025C_1v20, which the Liberty holds as `normalized_driver_waveform` and signoff's arcs check drives as `[models] waveform`. An input's capacitance is its charge from the rail to the slew threshold where its edge ends, over the voltage between them, at the middle of the transition axis: the charge its driver delivers before the driver's own transition ends. The load index of a three-state output is the whole net's capacitance, the output's own pin included, as OpenSTA reads it. `uptic.toml` also names tt_025C_1v00, which `uptic characterize --corner tt_025C_1v00` builds but CI and signoff do not judge yet. It also times a driver of the library into an RC net read from a SPEF file and gives the delay and transition at every receiver pin, from a current-source driver model, Ceff by charge and a reduced net (`doc/nets.rst`), and compares three-stage paths timed by OpenSTA from our Liberty and SPEF with transistor-level ngspice (`doc/paths.rst`). The cells and parts not built yet are listed in `signoff/pending`.

## Set-up

Two commands do all set-up on a machine that has Rust, ngspice 45 with its shared library, the sky130A kit under `$PDK_ROOT` and `signoff`:

    apt-get install -y make pkg-config patch rsync iverilog
    make build

## Use

    make lib      # the library at the default corner, build/lib/tt_025C_1v20/uptic__tt_025C_1v20.lib
    make test     # unit tests, and ngspice, Yosys and Icarus tests against second simulations

`make libs` writes both corners' libraries and the Verilog models in `build/verilog/`, and `make signoff` judges them. Each library folder also holds `characterize.md`, a short account of the run, and `uptic__CORNER.receivers.toml`, each input's charge to its delay threshold per edge, which the net engine puts on a net as a capacitor. While a run goes on it prints its progress on stderr, a line per cell and corner at most every 5 s.

After a signoff run, `make report` draws the errors of every arc class against signoff's ngspice and the kit's tables into `reports/arcs.md` and an SVG per corner. `benches/files.sh --corner CORNER` maps a small design with Yosys and each Liberty of a corner and simulates the netlist in Icarus against the RTL; it is the bench of the spec row `files`. `uptic bench NAME --corner CORNER` runs one of the benches of the spec rows `tristate`, `disable` and `capacitance` on that corner's library and prints its figure; signoff runs them at each corner. `uptic benchmark --corner CORNER --cell CELL` times the simulation engine on points of one cell, in one worker session and each in a fresh ngspice process.

The net cases of each corner stand in `tests/cases/nets/CORNER/`, a SPEF and a TOML file each, written by `uptic nets generate --seed 1` from the built libraries. `uptic nets` times every case of both corners with our model, runs the direct ngspice references and OpenSTA's `dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi` on it, and writes `reports/nets.md`. `uptic bench nets --corner CORNER` is the bench of the spec row `ceff`, and `uptic nets study` runs the shielding sweep of `doc/nets.rst`.

The path cases of each corner stand in `tests/cases/paths/CORNER/`, a netlist, SPEF, SDC and case file each, written by `uptic paths generate` from the built libraries. `uptic paths` runs every case in ngspice in every combination of its side states, times it in OpenSTA with `tcl/paths.tcl` and its three calculators and with our own engine, and writes `reports/paths.md` with the error of every stage. `uptic bench paths --corner CORNER` is the bench of the spec row `paths`, and `uptic paths files --corner CORNER` counts OpenSTA's warnings and violations on the cases for the row `files`.

`uptic waveform` runs the inv_1 chain again and writes `decks/driver_waveform.toml`, the committed driver waveform, which the build includes; the same points stand in `signoff/uptic.toml`, and a test checks that both agree.

Results are cached in `build/cache`, so a rerun simulates only what it has not run before and writes the same library to the byte. `uptic characterize --cache DIR` shares one cache between build folders.

Refinement's check runs leave out side states only in the groups that `pruning.toml` lists for a corner. `uptic characterize --pruning-study --corner ...` runs every state at every check run instead, writes the groups where leaving states out kept the worst to `build/pruning.toml`, and gives its figures in each `characterize.md`; `pruning.toml` is such a file, committed.

## Tools the project needs

| tool | for |
|---|---|
| Rust and cargo | building `uptic` |
| ngspice 45, `libngspice` found by `pkg-config ngspice` | every simulation, through ngspice's shared API |
| the sky130A kit in `$PDK_ROOT` | cell netlists, LEF sizes, the tt Liberty header and the models of `libs.tech/combined` |
| OpenSTA (`sta`), Yosys | tests that read the written Liberty, the mapping bench, the net cases' OpenSTA columns and SPEF check, and the paths |
| Icarus Verilog (`iverilog`, `vvp`) | the mapping bench, which simulates the mapped netlist with our Verilog models |
| `signoff` | the project's sign-off |

`signoff run signoff/uptic.toml` is the sign-off of the libraries. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on `signoff/pending`.

The crates are clap, nom, nalgebra, serde, toml and sha2, all as the plan names them, and serde_json for the worker protocol and the cache entries.

## Layout

| path | holds |
|---|---|
| `src/` | the characteriser: kit reading, Liberty parser and writer, the ngspice binding, worker pool and cache, logic, measurement and characterisation; the own benches in `src/benches/` |
| `decks/` | SPICE deck templates, and the driver waveform that `uptic waveform` writes |
| `tcl/` | OpenSTA scripts |
| `uptic.toml` | cells and corners |
| `pruning.toml` | the groups whose check runs may leave out side states, as the pruning study wrote them |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `lib/` | the committed tt_025C_1v20 sample and its Verilog models, which signoff compares with a fresh build |
| `benches/` | the script of the files bench; the other own benches are subcommands of `uptic bench` |
| `tests/` | integration tests, deck templates and designs of second simulations, the net and path cases (`tests/cases/`), OpenSTA's committed report of one path (`tests/fixtures/`), and planted faults (`tests/faults/`) |
| `reports/` | the accuracy report of the last recorded signoff run, and the reports of `uptic nets` and `uptic paths` |
| `doc/` | the review table and engineering notes |
