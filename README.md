# erinf

erinf is a Python sizing tool for bipolar V-band low-noise amplifiers on IHP SG13G2. It characterises the kit's npn13G2, sizes the amplifier, writes its schematic, benches and layout, and checks it over corners, supply, temperature and mismatch after extraction. It is being proved on one design, a two-stage cascode LNA at 60 GHz for a short-range readout link inside a particle tracker. The first cell built is `lna_stage`, one cascode stage with its bias (see `doc/lna_stage.md`). `erinf device` characterises npn13G2 over current density beside the closed forms for Fmin and Rs,opt, and studies the bias drift over temperature (see `doc/device.md`). `erinf tline` is the calculator of the closed-form model of a TopMetal2 line over the Metal1 ground, whose stack it reads from the kit, and `erinf netlist` writes each line of the simulation view as an RLGC ladder from that model (see `doc/tline.md`). `erinf size --f 60e9 --zs 50 --stages 2` sizes the whole LNA from the device table and writes its design point, xschem schematic and benches (see `doc/lna.md`). Both schematics are drawn as signal paths, the LNA's by `erinf size` and the stage's by `erinf schematic --cell lna_stage`, and `erinf schematic --png` renders either for the notes. `erinf bench sp`, `erinf bench sp_high`, `erinf bench dc` and `erinf bench ring` are the LNA's benches as signoff runs them, sp_high judging stability from 110 GHz to the devices' fmax. `erinf check --corners typ,fast,slow --vcc 1.35,1.5` runs the LNA at every corner, supply and temperature with its start-up transient and writes tables, Touchstone files and plots, and `erinf check --crossings` runs the crossings outside the corners (see `doc/check.md`). `erinf mc --n 40 --seed 7` draws fixed-seed mismatch samples of the LNA at 1.35 V, the kit's HBT, rppd, cmim and MOS mismatch with stated spreads of the lines, and prints the yield at each corner (see `doc/mc.md`).

## Set-up

```
make          # device tables, erinf size (writes design/lna/lna.*), the netlists and the layout of the cells drawn so far
make test     # reruns erinf size into build/size/written, runs pytest, then signoff run signoff/lna.toml
make device   # characterises npn13G2 at typ and slow (build/device) and runs the bias-drift study
make size     # erinf size --f 60e9 --zs 50 --stages 2, which writes the LNA's design point, schematic and benches
make schematic  # erinf schematic --cell lna_stage, which draws lna_stage's schematic from its design point
make schematic-png  # pictures of both schematics for the notes (doc/*_schematic.png)
make sp       # S-parameters, noise and noise by instance of lna_stage at 60 GHz, typ and slow (build/sp)
make check    # erinf check over typ, fast and slow, 1.35 and 1.5 V, 0 to 100 C, with the proofs (build/check)
make crossings # the crossings outside the corners, judged against the rows (build/crossings)
make mc-long   # erinf mc with 1000 samples at each corner, outside CI (build/mc-long)
```

Each creates the virtual environment `.venv` from `pyproject.toml` when it is missing. `PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. `.ci/run` does the same on a fresh machine, installs missing Debian packages first, and prints the open items of `signoff/pending` at the end.

## Tools the project needs

| Tool | Use | How it is found |
|---|---|---|
| ngspice | every bench, the device characterisation and erinf's own DC runs | `ngspice` on PATH, models from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` |
| xschem | schematics, and the LVS and simulation netlists | `xschem` on PATH, with the kit's `xschemrc`; erinf sets `PWD` and makes `$HOME/.xschem` for every run |
| rsvg-convert | the PNG pictures of `make schematic-png` only, outside CI | Debian's `librsvg2-bin` |
| KLayout | layout from the kit's SG13_dev PCells and our own primitives | `klayout` on PATH, run as `klayout -zz -r` with `KLAYOUT_PATH` set to the kit |
| Magic, netgen | extraction and LVS inside signoff; Magic also extracts the test lines that the line model's C' is held to | on PATH, Magic with the kit's magicrc |
| signoff | the project's sign-off: DRC, LVS, extraction and every row of the specification | `signoff` on PATH |

To open a schematic in the xschem GUI, start it with the kit's `xschemrc`, `PDK=ihp-sg13g2` and `XSCHEM_USER_LIBRARY_PATH=design/lna`, so that our own symbols (`tline.sym`, `gvia.sym`, `conn.sym`) are found.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lna.toml` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which is not a sign-off.

Python packages are pinned in `pyproject.toml`. SciPy is pinned at 1.17.1 because the newer releases on PyPI need Python 3.12 and the machine's `python3` is 3.11. No other package named in the plan had to be replaced.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/erinf/` | the package: command line, kit access, design points, netlists, layout, benches |
| `design/lna/` | design points (`*.toml`), xschem schematics and symbols, bench decks in `benches/` |
| `signoff/` | `lna.toml` (the project's configuration), `lna.limits.toml` (the locked specification), `pending` |
| `doc/` | design notes and the project's table of design-review findings |
| `tests/` | pytest; `cases/` holds own inputs, `fixtures/` files from elsewhere, `faults/` planted-bug patches |
