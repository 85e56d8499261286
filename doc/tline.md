# The line model

Every match and every degeneration of the LNA is a TopMetal2 line over the Metal1 ground. We have no field solver, so `erinf.tline` treats the line as a microstrip in closed form, with its stack read from the kit at run time, and `erinf.ladder` turns it into the RLGC ladder that the simulation view uses. `erinf tline` is the calculator:

```
$ erinf tline --w 10 --length 300 --f 60e9
Z0                      60.91 ohm
effective permittivity  3.311
L'                      362.2 nH/m (air-filled line; 14.9 nH/m more inside the metals)
C'                      101.7 pF/m
R'                      6278 ohm/m (1.883 ohm over the length)
G'                      0.0354 S/m (loss tangent 0.001, a stated value)
attenuation             0.457 dB/mm (0.137 dB over the length)
electrical length       40.1 degrees (0.701 rad)
least pitch             66.3 um between centres of parallel runs (3% of L')
```

## The stack

The kit gives one ITF file, `libs.tech/parasitics/itf/sg13g2_typ.itf`, for the typical corner. Its layers are listed from the top down, and a conductor sits in the dielectric listed just above it, with both bottoms level. TopMetal2 is 3 um thick and sits in a 1.5 um oxide, so it reaches through the second 1.5 um oxide above that one. Its sides are in oxide up to its top, and over its top there is only the 0.4 um nitride before the air. A line or field of the file that `erinf` can't read stops it with the file and line named.

| Quantity | Value | From |
|---|---|---|
| h, Metal1's top to TopMetal2's bottom | 9.73 um | sum of the oxides between them, less Metal1's 0.42 um |
| permittivity below the strip | 4.1 | every oxide there (taken in series) |
| strip thickness t | 3.0 um | TopMetal2 |
| permittivity beside the strip | 4.1 | the two oxides around TopMetal2 (taken in parallel) |
| cover over the strip | 0.4 um at 6.6 | the nitride |
| Metal1 thickness | 0.42 um | Metal1 |
| sheet resistance, TopMetal2 and Metal1 | 0.011 and 0.110 ohm/sq | RPSQ |
| least width of TopMetal2 | 2 um | WMIN |
| temperature coefficient of the metals | 3.53e-3 /K, TC2 = 0 | the kit's aluminium parasitic resistor (`Rparasitic` in the ngspice resistor models), read at run time |

The kit's resistor corner sets the aluminium's spread (`res_rpara`) to 1.0 at every corner, and the ITF is typical only, so a line figure changes with temperature but not with the process corner. `erinf tline --corner` says so whenever a corner other than typ is named. The sheet values are taken at the kit's nominal 27 C.

## Inductance and capacitance

L' is that of the air-filled line, L' = Z0,air / c, with Z0,air from Hammerstad and Jensen's formula for a zero-thickness strip at the width widened by their strip-thickness correction (E. Hammerstad and O. Jensen, "Accurate models for microstrip computer-aided design", IEEE MTT-S International Microwave Symposium Digest, 1980, the sections on the homogeneous line and on strip thickness). L' does not depend on the dielectrics.

C' = eps_eff C'air. The plain form of the same paper assumes air above the substrate and gives eps_eff of 2.64 to 2.96 for our widths, 12 to 22% less C than the real stack (design review, finding D5). Two corrections take in the oxide and the nitride:

1. The thickness correction adds C'air(u1) - C'air(u) to the air line. That part belongs to the strip's sides, which stand in oxide, so it gets the side permittivity: eps_eff += s (eps_side - 1), where s is its share of C'air. This step is our own.
2. The rest of the field above the substrate, the share 1 - q - s with q the filling factor of the plain line, passes the cover first. The share of it that a cover of thickness d holds is taken as 1 - exp(-2 d / h), the factor quoted for embedded microstrip in B. C. Wadell, "Transmission Line Design Handbook" (Artech House, 1991, the section on embedded microstrip). The book was not at hand here; the factor is used as quoted, and applying it to a thin cover of higher permittivity than the substrate is our step. So eps_eff += (1 - q - s)(1 - exp(-2 d / h))(eps_cover - 1).

Both steps are checked against Magic, below. Dispersion follows M. Kirschning and R. H. Jansen, "Accurate model for effective dielectric constant of microstrip with validity up to millimetre-wave frequencies", Electronics Letters, vol. 18, no. 6, 1982, with the substrate's permittivity and the covered quasi-static eps_eff. On this thin stack it raises eps_eff by about 0.2% at 110 GHz. L' is held, so Z0 carries the same small change through C'. Z0 has no dispersion correction of its own.

## Loss

The metals' surface impedance is that of a plate of finite thickness with its field on one face, Zs = rho k coth(k t), k = (1 + j) / delta, which follows from the diffusion equation in the plate with no field past its far face. It gives rho / t at DC and (1 + j) rho / delta when the plate is thick. The skin depth delta is 0.373 um for TopMetal2 and 0.44 um for Metal1 at 60 GHz, so the Metal1 ground is about one skin depth thick and its resistance has barely left the DC value there.

How the current spreads over strip and ground comes from Wheeler's incremental inductance rule (H. A. Wheeler, "Formulas for the skin effect", Proceedings of the IRE, vol. 30, 1942): a conductor's R' is Rs / mu0 times the rise of L' when its walls recede into it. The ground recedes as h grows, and the strip's faces as h grows, t shrinks and w shrinks. With the L' above this gives effective widths of 72 um for the ground and 18.8 um for the strip of a 10 um line, close to the 2 pi H of a filament's image and to the two faces of the strip. The strip is counted as two plates of t / 2, one for each face, with its DC resistance held at the sheet value, and the ground as one plate of its full thickness:

  R' = Rsheet,TM2 / w + Gstrip Re(Zs(t/2) - Zs(t/2, DC)) + Gground Re(Zs,Metal1)

The imaginary parts give the internal inductance, 14.9 nH/m at 60 GHz for 10 um. The resistivities follow the kit's TC1 and TC2, so R' at DC rises by 26% from 27 C to 100 C and, where the skin depth rules, by about half that.

The model holds the return current in the ground's effective width at every frequency, and the slits of the ground are not in it. In `lna_stage` the core strip under a 10 um line is 30 um, and with the outer strips past the slits each line has about 70 um of ground along it, close to the 72 um of the model. At DC the return can spread further than that, so the ground's DC resistance in the model is an upper bound. The lossy silicon under the ground is not modelled.

Dielectric loss uses the filling-factor form of R. A. Pucel, D. J. Masse and C. P. Hartwig, "Losses in microstrip", IEEE Transactions on Microwave Theory and Techniques, vol. 16, no. 6, 1968, G' = omega tan(delta) C'air eps_r (eps_eff - 1) / (eps_r - 1). The kit gives no loss tangent, and we state 0.001 for the oxide. It is under 1% of the line's loss at 60 GHz.

## Figures at 60 GHz

From `erinf tline --w W --length 1000 --f 60e9`, with `--no-cover` for the plain eps_eff and `--temp 100` for the last loss column. Magic's C' is from `tests/test_tline.py::test_capacitance_against_magic` (lines of 200 and 400 um drawn with our primitives over the slotted ground and extracted by Magic with the kit's tech file, so the ends drop out).

| Width | Z0 (ohm) | eps_eff | plain eps_eff | L' (nH/m) | L'int (nH/m) | C' (pF/m) | Magic C' (pF/m) | R' (ohm/m) | G' (S/m) | Loss, 27 C (dB/mm) | Loss, 100 C (dB/mm) | Least pitch (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 um | 72.5 | 3.292 | 2.641 | 429.0 | 19.7 | 85.4 | 87.8 | 8386 | 0.030 | 0.512 | 0.584 | 60.6 |
| 10 um | 60.9 | 3.311 | 2.776 | 362.2 | 14.9 | 101.7 | 102.6 | 6278 | 0.035 | 0.457 | 0.523 | 66.3 |
| 18 um | 46.7 | 3.372 | 2.960 | 281.0 | 10.4 | 133.5 | 131.8 | 4452 | 0.047 | 0.423 | 0.486 | 75.7 |

The model's C' lies -2.7%, -0.9% and +1.3% from Magic's. Over the plain form it adds 25%, 19% and 14%, against the 22% and 12% of the 2D solve that finding D5 quotes for 6 and 18 um. Magic books about 43% of the line's C to the substrate, because its fringe model moves only the fringe inside its 8 um halo onto Metal1. The total is what we compare, and the substrate part ends on the ground in the silicon.

## Parallel runs

Two thin lines a centre pitch s apart over the ground, with their current mid-way up the strip at H = h + t / 2 = 11.23 um, have M' = (mu0 / 4 pi) ln(1 + (2 H / s)^2) by the image method. At 20 um pitch that is 81.6 nH/m, 22.5% of a 10 um line's L' (the second review estimated about 21% with a height of 11.27 um and L' of 370 nH/m). The benches rebuild every line as an isolated line, so the layout keeps parallel runs at least the pitch apart at which M' is 3% of L', taken for the wider of the two lines. That is 66.3 um for 10 um lines, and TLC's limbs in `lna_stage` stand 67 um apart. `erinf layout` refuses a closer pair (`erinf.layout.pitch`), and the meander primitive refuses a smaller pitch.

## The line in the simulation view

In the simulation view the line symbol netlists to `X<name> a b gnd tline_<name> w=.. length=.. meander=..`, and `erinf netlist` writes the subcircuit of each line of the design point from the model. The ladder's return is the cell's ground: its shunt branches go to the subcircuit's third pin, which the symbol ties to the net named by the instance's `gnd` attribute (GND by default). Every bench ties the cell's GND to node 0.

The ladder has one section for every 1/60 wavelength at 110 GHz, at least three times the 1/20 the plan asks for, because the reflection of a 300 um line needs about 50 sections per wavelength to stay within 0.1 dB of the exact line at 110 GHz. TLE (100 um) gets 5 sections and TLC (300 um) 13. Each section is

- a series branch of R0 (the DC resistance) and L (the air line's L' and a small fitted internal part) in series with four parallel R-L pairs, whose corners are fixed at 0.3 to 400 GHz and whose resistances are fitted by non-negative least squares to the model's R' and internal L' from 10 MHz to 110 GHz,
- and a shunt C' with a resistor in series that gives G' at 60 GHz (G then rises as f^2 around it, which is immaterial at a loss tangent of 0.001).

R0 carries the metals' TC1 and TC2. Each pair's resistor carries the TC1 that the model's R' shows near that pair's corner, so the ladder follows temperature without a netlist of its own for each corner. The resistors carry the line's thermal noise at the circuit temperature. Mitred bends of a meander are not modelled; the `meander` flag reaches the subcircuit as a parameter for the record only.

`tests/test_ladder.py` holds the ladder to the model and to the exact line. The worst gaps below are from a run of the same comparisons over 110 points from 1 to 110 GHz:

| Check | Tolerance | Worst gap seen |
|---|---|---|
| R' of a section against the model at DC, 1, 10, 60 and 110 GHz, at 27 C and 100 C | 10% | 1.5% (110 GHz, 100 C) |
| ngspice's S21 and S12 of TLC's ladder against the exact line, 1 to 110 GHz | 0.1 dB and 2 degrees | 0.007 dB and 0.03 degrees |
| ngspice's S11 and S22 against the exact line, in dB and degrees | 0.1 dB and 2 degrees | 0.075 dB and 0.34 degrees |
| the same ladder with 1 or 2 sections | must fail | 0.75 dB and 6.4 degrees with one section |
| ngspice against the ladder evaluated in Python | 1e-4 dB | 4e-8 dB |

The exact line is the distributed line of the model's R', L' (with its internal part), G' and C' at every frequency, written as a scikit-rf network by `erinf.ladder.exact`. It is the second implementation for the cascade proof of `erinf check`.

## Tests

| Test | What it holds |
|---|---|
| `test_plain_line_agrees_with_scikit_rf` | Z0 and eps_eff with the cover off against scikit-rf's MLine (Hammerstad and Jensen with Kirschning and Jansen) at 6, 10 and 18 um, within 2%. MLine has no cover, so the cover correction is off. |
| `test_resistance_at_60_ghz_against_the_skin_depth` | R' of a 10 um line against a hand value from the skin depth and sheet values (strip's current on two faces, ground's over 2 pi H), within 10% |
| `test_capacitance_against_magic` | C' against Magic at 6, 10 and 18 um, within 5% |
| `test_two_limbs_at_20_um_couple_by_about_a_fifth_of_l` | the image-method hand value and the second review's estimate |
| `test_width_under_the_least_fails`, `test_calculator_refuses_a_narrow_line`, `test_missing_itf_fails`, `test_garbled_itf_line_fails` | bad input stops `erinf` with a message and exit status 1 |
