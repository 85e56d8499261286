# The line model

Every match and every degeneration of the LNA is a TopMetal2 line over the Metal1 ground. We have no field solver, so `erinf.tline` treats the line as a microstrip in closed form, with its stack read from the kit at run time, and `erinf.ladder` turns it into the RLGC ladder that the simulation view uses. `erinf tline` is the calculator. This is its output from a run on commit 02f4f9a:

```
$ erinf tline --w 10 --length 300 --f 60e9
Z0                      60.94 ohm
effective permittivity  3.452 from the phase constant, as a measured line gives it (3.311 from C' alone)
L'                      362.2 nH/m (air-filled line; 14.9 nH/m more inside the metals)
C'                      101.7 pF/m
R'                      11337 ohm/m (3.401 ohm over the length; 5059 ohm/m of it the metals' roughness of 0.59 um rms)
G'                      0.0354 S/m (the oxide's stated loss tangent of 0.001)
attenuation             0.817 dB/mm (0.245 dB over the length)
electrical length       40.2 degrees (0.701 rad)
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

Both steps are checked against Magic, below. The calculator prints two effective permittivities. C' / C'air is the one the capacitance check needs. A measured line gives (beta c / omega)^2 instead, from its phase constant, and that one also carries the metals' internal inductance, (L' + L'int) C' c^2 for a line of small loss. For a 15 um line the two are 3.349 and 3.481. Dispersion follows M. Kirschning and R. H. Jansen, "Accurate model for effective dielectric constant of microstrip with validity up to millimetre-wave frequencies", Electronics Letters, vol. 18, no. 6, 1982, with the substrate's permittivity and the covered quasi-static eps_eff. On this thin stack it raises eps_eff by about 0.2% at 110 GHz. L' is held, so Z0 carries the same small change through C'. Z0 has no dispersion correction of its own.

## Loss

The metals' surface impedance is that of a plate of finite thickness with its field on one face, Zs = rho k coth(k t), k = (1 + j) / delta, which follows from the diffusion equation in the plate with no field past its far face. It gives rho / t at DC and (1 + j) rho / delta when the plate is thick. The skin depth delta is 0.373 um for TopMetal2 and 0.44 um for Metal1 at 60 GHz, so the Metal1 ground is about one skin depth thick and its resistance has barely left the DC value there.

How the current spreads over strip and ground comes from Wheeler's incremental inductance rule (H. A. Wheeler, "Formulas for the skin effect", Proceedings of the IRE, vol. 30, 1942): a conductor's R' is Rs / mu0 times the rise of L' when its walls recede into it. The ground recedes as h grows, and the strip's faces as h grows, t shrinks and w shrinks. With the L' above this gives effective widths of 72 um for the ground and 18.8 um for the strip of a 10 um line, close to the 2 pi H of a filament's image and to the two faces of the strip. The strip is counted as two plates of t / 2, one for each face, with its DC resistance held at the sheet value, and the ground as one plate of its full thickness:

  R' = Rsheet,TM2 / w + Gstrip Re(Zs(t/2) - Zs(t/2, DC)) + Gground Re(Zs,Metal1)

The imaginary parts give the internal inductance, 14.9 nH/m at 60 GHz for 10 um. Each metal's R' is then scaled for the roughness of its surface (section The roughness law). The resistivities follow the kit's TC1 and TC2, so R' at DC rises by 26% from 27 C to 100 C and, where the skin depth rules, by about half that.

The model holds the return current in the ground's effective width at every frequency, and the slits of the ground are not in it. In `lna_stage` the core strip under a 10 um line is 30 um, and with the outer strips past the slits each line has about 70 um of ground along it, close to the 72 um of the model. At DC the return can spread further than that, so the ground's DC resistance in the model is an upper bound. The lossy silicon under the ground is not modelled.

We held Wheeler's factors to a second source. A 2D moment method (`tests/moment_method.py`) solves the charge on the strip's perimeter over a perfect ground by the image method. In a TEM line the surface current follows that charge, so a conductor's factor is the integral of the current density squared over the square of the total current. At 6 and 15 um the method's factors lie within 2% of Wheeler's for strip and ground, and its C'air within 0.3% of Hammerstad and Jensen's. The crowding of the current at the strip's edges and under the strip in the ground is therefore in the model already.

Dielectric loss uses the filling-factor form of R. A. Pucel, D. J. Masse and C. P. Hartwig, "Losses in microstrip", IEEE Transactions on Microwave Theory and Techniques, vol. 16, no. 6, 1968, G' = omega tan(delta) C'air eps_r (eps_eff - 1) / (eps_r - 1). The kit gives no loss tangent, and we state 0.001 for the oxide. It is about 1% of the line's loss at 60 GHz.

## IHP's measured line

IHP publishes a measured line with the open PDK, the test case SG13_line: 880 um of 15 um TopMetal2 over a Metal1 ground, with the pads de-embedded. Its S-parameters from 0.5 to 110 GHz are the test case's data set LINE_880_corrected. The kit installed here has no openEMS test cases, so the figures were read from the copy of the test case in IHP's public repository of the open PDK (commit 796bf7f). They are kept with their source in `tests/cases/tline/ihp_line.toml`. We measured nothing.

We read the line from its ABCD matrix, with cosh(gamma l) = (A + D) / 2 and Zc = sqrt(B / C). At 60 GHz it has Z0 of 50.2 ohm, an effective permittivity of 3.51 and a loss of 0.77 dB/mm. Near 90 GHz the line is half a wavelength long and cosh(gamma l) is close to -1, so the loss read from gamma loses its precision there. From 89 to 91 GHz it reads 0.90, 0.84, 0.88, 0.78 and 0.98 dB/mm. The insertion loss, -20 log10 |S21| per mm, reads 0.97 to 1.02 dB/mm over the same points, and it is a fair reading of the loss because S11 and S22 stay under -28 dB across the band. The file therefore keeps both readings at 10, 60 and 90 GHz.

| Frequency | Loss from gamma (dB/mm) | Insertion loss (dB/mm) |
|---|---|---|
| 10 GHz | 0.30 | 0.32 |
| 60 GHz | 0.77 | 0.76 |
| 90 GHz | 0.88 | 0.97 |

We hold the model to Z0 and permittivity at 60 GHz within 3%, and to both readings of the loss at each of the three frequencies within 15%.

The first model gave 51.1 ohm, 3.349 and 0.43 dB/mm at 60 GHz. We looked for each gap in turn, and the table gives what each candidate mechanism does to the 15 um line at 60 GHz.

| Mechanism | What it does | Kept |
|---|---|---|
| the permittivity from the phase constant, as the measurement takes it (R. B. Marks, "A multiline method of network analyzer calibration", IEEE Transactions on Microwave Theory and Techniques, vol. 39, no. 7, 1991, which defines the measured permittivity from the propagation constant) | 3.349 becomes 3.477 through the metals' internal inductance of 11.7 nH/m, 0.9% under IHP's 3.51 | yes, as physics |
| current crowding at the strip's edges and in the thin ground | already in Wheeler's factors, which the moment method confirms within 2% | nothing to add |
| the real sheet resistance and skin depth of the metals | the process specification's typical values (section 2.13: Metal1 110, TopMetal2 11 mohm per square) are the ITF's, and its thicknesses those of the ITF; at the specification's maxima (135 and 14.5) the loss would be 0.50 dB/mm with smooth metals | nothing to add at typical |
| the loss tangent of oxide and nitride | the whole gap would need 0.033, some 30 times what deposited oxide shows, and the measured line has almost no G' (below) | no |
| surface roughness, by Hammerstad and Bekkadal's factor | an rms roughness of 0.59 um gives the whole gap | yes, with its height fitted |

So the physics of smooth metals accounts for the permittivity, and for 0.43 dB/mm of the loss (0.42 in the conductors, 0.01 in the oxide). The rest, 0.34 dB/mm at 60 GHz, comes from a mechanism whose size we can only fit to IHP's line.

### Where the rest of the loss sits

With Z = gamma Zc and Y = gamma / Zc the measured line splits into R', L', G' and C' per metre. The split is steady where cosh(gamma l) stays away from 1 and -1, from about 5 to 75 GHz. The model's columns are the 15 um line with the roughness law below.

| Frequency | R', measured (ohm/m) | R', smooth metals (ohm/m) | R', model (ohm/m) | G', measured (S/m) | L' + L'int, measured (nH/m) | L' + L'int, model (nH/m) | C', measured (pF/m) | C', model (pF/m) |
|---|---|---|---|---|---|---|---|---|
| 10 GHz | 3426 | 2641 | 3404 | 0.07 | 333.8 | 330.2 | 123.2 | 121.6 |
| 30 GHz | 4997 | 3849 | 6278 | -0.13 | 318.1 | 322.0 | 123.6 | 121.6 |
| 60 GHz | 7835 | 4963 | 8946 | 0.42 | 312.8 | 317.9 | 124.5 | 121.7 |

The measured G' is zero within its scatter up to 50 GHz and 0.4 to 0.5 S/m from 55 to 65 GHz. A shunt residual would need 1.56 S/m at 60 GHz, which is how the model carried the loss before. R' lies 30% over the smooth metals' value at 10 GHz and 58% over at 60 GHz, and at 60 GHz it carries 0.68 of the 0.77 dB/mm. C' stays within 2.3% of the model's and flat across the band, so no dielectric relaxation is in sight. The missing loss is series resistance.

### The roughness law

A rough surface lengthens the path of a conductor's current once the skin depth is no longer large against the roughness. Hammerstad and Bekkadal's factor gives that rise of the resistance,

  K = 1 + (2 / pi) arctan(1.4 (D / delta)^2)

with D the rms height of the roughness and delta the metal's skin depth (E. Hammerstad and O. Bekkadal, "Microstrip Handbook", ELAB report STF44 A74169, University of Trondheim, 1975, as given in the paper of Hammerstad and Jensen, the section on conductor loss). The handbook was not at hand here. K is 1 at DC and saturates at 2 when the skin depth is far under D. We scale the R' of strip and ground each by its own K, taken with that metal's skin depth, so R' = K(TopMetal2) R'strip + K(Metal1) R'ground. At 60 GHz K is 1.82 for TopMetal2 and 1.76 for Metal1. scikit-rf's MLine multiplies its conductor loss by the same factor, and `test_roughness_factor_against_scikit_rf` holds the two together.

One number is fitted. With D = 0.59 um the 15 um line has 0.769 dB/mm at 60 GHz. The kit states no roughness, and 0.59 um is more than we would expect of the metals' surfaces and more than Metal1's whole thickness of 0.42 um. So D is the parameter of a law whose shape is physical, not a measured height. The loss at 10 and 90 GHz, and everywhere else, follows from the law.

| Frequency | From gamma (dB/mm) | Insertion loss (dB/mm) | Model (dB/mm) | Smooth metals (dB/mm) | Former f^2 residual (dB/mm) |
|---|---|---|---|---|---|
| 10 GHz | 0.30 | 0.32 | 0.284 | 0.221 | 0.231 |
| 20 GHz | 0.37 | 0.37 | 0.422 | 0.282 | 0.320 |
| 30 GHz | 0.40 | 0.40 | 0.534 | 0.329 | 0.414 |
| 40 GHz | 0.48 | 0.48 | 0.623 | 0.367 | 0.517 |
| 50 GHz | 0.59 | 0.58 | 0.700 | 0.400 | 0.634 |
| 60 GHz | 0.77 | 0.76 | 0.769 | 0.431 | 0.767 |
| 70 GHz | 0.73 | 0.79 | 0.833 | 0.460 | 0.917 |
| 80 GHz | 0.72 | 0.91 | 0.892 | 0.488 | 1.084 |
| 90 GHz | 0.88 | 0.97 | 0.949 | 0.515 | 1.269 |
| 100 GHz | 1.18 | 0.97 | 1.003 | 0.541 | 1.472 |
| 110 GHz | 1.13 | 1.01 | 1.056 | 0.567 | 1.692 |

The measured readings are those of single points of the data set, and the readings from gamma above 65 GHz scatter for the reason given above. At the three frequencies we hold, the model lies -5.2% and -11.1% from the two readings at 10 GHz, -0.1% and +1.2% at 60 GHz, and +7.9% and -2.2% at 90 GHz. From 60 to 110 GHz it stays within 5% of the insertion loss, where the former shunt residual rising as f^2 gave 15% too much at 70 GHz and 68% too much at 110 GHz. Between 20 and 50 GHz the law overstates the loss by 16% to 34%, because the measured R' holds near 1.3 times the smooth value up to 35 GHz and then climbs steeply, while K climbs gradually.

K falls a little as the metals warm, because the skin depth grows with the resistivity. For TopMetal2 at 60 GHz it is 1.78 at 100 C against 1.82 at 27 C, and the 15 um line has 0.859 dB/mm at 100 C.

Above 110 GHz K approaches 2 and R' grows as the smooth metals' does, with the square root of f. The 10 um line has 1.56 dB/mm at 200 GHz and 2.62 dB/mm at 500 GHz, where R' is 1.94 and 1.98 times the smooth value. The loss never exceeds twice the smooth conductor loss plus the oxide's, so the law stays finite at any frequency. The former f^2 residual gave 24 dB/mm at 500 GHz on a 15 um line.

### The law and causality

Hammerstad and Bekkadal's factor acts on R' alone and leaves the internal inductance as it was. That is what the measured line asks for, because its L' + L'int at 60 GHz is 312.8 nH/m, 1.6% under the model's 317.9 nH/m. Scaling the metals' whole surface impedance by K instead would add internal inductance and take Z0 to 51.9 ohm, 3.5% over IHP's. An R' that rises without its reactance is not causal, though, and no R-L network follows it exactly. We keep the closed form for the calculator and for the checks against IHP's line. Wherever erinf simulates a line (the ladder, the exact line and the cascade of `erinf size`), the series impedance is the R-L network fitted to the model (section The line in the simulation view), which carries the reactance that causality gives its R', most of it below 30 GHz.

| Line | Frequency | Z0, fitted network (ohm) | Z0, model (ohm) | eps_phase, fitted network | eps_phase, model | Loss, fitted network (dB/mm) | Loss, model (dB/mm) |
|---|---|---|---|---|---|---|---|
| 15 um | 10 GHz | 53.76 | 52.29 | 3.840 | 3.633 | 0.276 | 0.284 |
| 15 um | 60 GHz | 51.37 | 51.16 | 3.510 | 3.481 | 0.774 | 0.769 |
| 15 um | 90 GHz | 50.96 | 50.99 | 3.457 | 3.462 | 0.945 | 0.949 |
| 10 um | 10 GHz | 64.31 | 62.43 | 3.840 | 3.619 | 0.283 | 0.292 |
| 10 um | 60 GHz | 61.22 | 60.94 | 3.484 | 3.452 | 0.822 | 0.817 |
| 10 um | 110 GHz | 60.47 | 60.63 | 3.403 | 3.421 | 1.099 | 1.125 |

The simulated 15 um line meets IHP's at 60 GHz with 51.37 ohm (+2.3%), 3.510 (0.0%) and 0.774 dB/mm, and its loss lies within 15% of both readings at 10, 60 and 90 GHz. At 10 GHz its Z0 is 2.8% over the model's and 3.0% over IHP's 52.2 ohm there, the cost of a causal network under a non-causal law.

## Figures at 60 GHz

From `erinf tline --w W --length 1000 --f 60e9`, with `--no-cover` for the plain eps_eff and `--temp 100` for the last loss column. Magic's C' is from `tests/test_tline.py::test_capacitance_against_magic` (lines of 200 and 400 um drawn with our primitives over the slotted ground and extracted by Magic with the kit's tech file, so the ends drop out). eps_eff is C' / C'air, eps_phase the permittivity from the phase constant, and R' includes the roughness.

| Width | Z0 (ohm) | eps_eff | eps_phase | plain eps_eff | L' (nH/m) | L'int (nH/m) | C' (pF/m) | Magic C' (pF/m) | R' (ohm/m) | G' (S/m) | Loss, 27 C (dB/mm) | Loss, 100 C (dB/mm) | Least pitch (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 6 um | 72.6 | 3.292 | 3.450 | 2.641 | 429.0 | 19.7 | 85.4 | 87.8 | 15176 | 0.030 | 0.918 | 1.023 | 60.6 |
| 10 um | 60.9 | 3.311 | 3.452 | 2.776 | 362.2 | 14.9 | 101.7 | 102.6 | 11337 | 0.035 | 0.817 | 0.911 | 66.3 |
| 15 um | 51.2 | 3.349 | 3.481 | 2.900 | 306.2 | 11.7 | 121.7 | | 8946 | 0.043 | 0.769 | 0.859 | 72.4 |
| 18 um | 46.8 | 3.372 | 3.502 | 2.960 | 281.0 | 10.4 | 133.5 | 131.8 | 8017 | 0.047 | 0.754 | 0.844 | 75.7 |

The model's C' lies -2.7%, -0.9% and +1.3% from Magic's. Over the plain form it adds 25%, 19% and 14%, against the 22% and 12% of the 2D solve that finding D5 quotes for 6 and 18 um. Magic books about 43% of the line's C to the substrate, because its fringe model moves only the fringe inside its 8 um halo onto Metal1. The total is what we compare, and the substrate part ends on the ground in the silicon.

## Parallel runs

Two thin lines a centre pitch s apart over the ground, with their current mid-way up the strip at H = h + t / 2 = 11.23 um, have M' = (mu0 / 4 pi) ln(1 + (2 H / s)^2) by the image method. At 20 um pitch that is 81.6 nH/m, 22.5% of a 10 um line's L' (the second review estimated about 21% with a height of 11.27 um and L' of 370 nH/m). The benches rebuild every line as an isolated line, so the layout keeps parallel runs at least the pitch apart at which M' is 3% of L', taken for the wider of the two lines. That is 66.3 um for 10 um lines, and TLC's limbs in `lna_stage` stand 67 um apart. `erinf layout` refuses a closer pair (`erinf.layout.pitch`), and the meander primitive refuses a smaller pitch.

## The line in the simulation view

In the simulation view the line symbol netlists to `X<name> a b gnd tline_<name> w=.. length=.. meander=..`, and `erinf netlist` writes the subcircuit of each line of the design point from the model. The ladder's return is the cell's ground: its shunt branches go to the subcircuit's third pin, which the symbol ties to the net named by the instance's `gnd` attribute (GND by default). Every bench ties the cell's GND to node 0.

The ladder has one section for every 1/60 wavelength at 110 GHz, at least three times the 1/20 the plan asks for, because the reflection of a 300 um line needs about 50 sections per wavelength to stay within 0.1 dB of the exact line at 110 GHz. TLE (100 um) gets 5 sections and TLC (300 um) 13. Each section is

- a series branch of R0 (the DC resistance) and L (the air line's L' and a fitted internal part) in series with parallel R-L pairs, whose corners are fixed at 0.3 to 400 GHz and whose resistances are fitted by non-negative least squares to the model's R' and internal L' from 10 MHz to 110 GHz,
- and a shunt C' with a resistor and an inductor in series. The resistor gives G' at 60 GHz, and G then rises as f^2. A resistor in series lowers the branch's capacitance by (omega R C)^2, 0.4% at 110 GHz, and the inductor of R^2 C raises it back.

No causal network follows the roughness's R' together with the model's internal inductance (section The law and causality). The fit therefore holds R' at each point relative to itself and the reactance relative to the line's whole omega L', with a weight of 0.1 against R'. For 6 to 18 um it keeps four pairs (1.5 to 100 GHz), leaves the internal part of L at zero, and follows R' within 5.0% from DC to 110 GHz at 27 C and 100 C. This fitted network is the line's series impedance wherever erinf simulates a line.

The model's G' is now the oxide's loss tangent alone and rises as f, so the ladder's is 1.8 times the model's at 110 GHz, 0.014 dB/mm more. At 500 GHz it would be 8 times, about 0.65 dB/mm on a 10 um line against the model's 0.08 dB/mm, which a ladder cut for a higher top frequency has to change.

R0 carries the metals' TC1 and TC2. Each pair's resistor carries the TC1 that the model's R' shows near that pair's corner, so the ladder follows temperature without a netlist of its own for each corner. The resistors carry the line's thermal noise at the circuit temperature. Mitred bends of a meander are not modelled; the `meander` flag reaches the subcircuit as a parameter for the record only.

`tests/test_ladder.py` holds the ladder to the model and to the exact line. The worst gaps below are from a run of the same comparisons over 110 points from 1 to 110 GHz, in Python on the ladder's own values (the test's ngspice run of the same ladder agrees with it within 1e-4 dB):

| Check | Tolerance | Worst gap seen |
|---|---|---|
| R' of a section against the model at DC, 1, 10, 60 and 110 GHz, at 27 C and 100 C | 10% | 4.7% (110 GHz, 100 C) |
| ngspice's S21 and S12 of TLC's ladder against the exact line, 1 to 110 GHz | 0.1 dB and 2 degrees | 0.007 dB and 0.01 degrees |
| ngspice's S11 and S22 against the exact line, in dB and degrees | 0.1 dB and 2 degrees | 0.060 dB and 0.14 degrees |
| the same ladder with 1 or 2 sections | must fail | 0.77 dB and 5.9 degrees with one section |
| ngspice against the ladder evaluated in Python | 1e-4 dB | 2e-8 dB |
| the line of the fitted network against IHP's line, 15 um | 3% for Z0 and eps_phase at 60 GHz, 15% for the loss at 10, 60 and 90 GHz | Z0 +2.3%, eps_phase 0.0%, loss -13.6% (10 GHz, insertion loss) |

The exact line is the distributed line of the fitted series network, the model's L', G' and C' at every frequency, written as a scikit-rf network by `erinf.ladder.exact`. It is the second implementation for the cascade proof of `erinf check`, and it checks the ladder's sections, not the fit.

**Ladders cut for 500 GHz.** The bench that judges stability above the band, sp_high, reaches 500 GHz, the greatest fmax of the LNA's RF devices rounded up (notes on the LNA, section Stability above the band). `erinf netlist` therefore writes a second lines file, `NAME.lines_high.spice`, beside `NAME.lines.spice`. Its ladders follow the same two rules at 500 GHz instead of 110 GHz: one section for every 1/60 wavelength at 500 GHz (TLE 19 sections and TLC 56), and the pairs' resistances fitted to R' and internal L' from 10 MHz to 500 GHz with the same six corners. R' of TLC's section stays within 2.9% of the model's at every frequency of the test up to 500 GHz, at 27 C and 100 C. The shunt branch is the same as in the 110 GHz ladder, so G' still rises as f^2 from 60 GHz. The loss tangent's part, which rises as f, is then carried 9.6% high at 500 GHz, and S21 of the 500 GHz ladder lies 0.23 dB below the exact line's at 500 GHz for TLE and 0.71 dB for TLC (a run in Python on the ladder's own values, 2026-12-22). That errs towards more loss, which hides a little negative resistance near the top, where the devices have little gain left. `tests/test_ladder.py` holds the 500 GHz ladder's R' within 10% up to 500 GHz, its sections to at most 1/20 wavelength there, and ngspice to the ladder evaluated in Python up to 500 GHz.

## Via stacks to ground

Every shunt path of the LNA reaches the Metal1 ground through a via stack. The grounded end of the degeneration line drops from TopMetal2, and the bottom plate of each MIM capacitor drops from Metal5. Until extraction, the simulation view carries each stack as a series R and L from `erinf.via`, in closed form like the line. The design point gives a stack by its top metal, the columns and rows of its top-level cuts (TopVia2 from TopMetal2, Via4 from Metal5) and their centre pitch.

### Plates and cuts

All levels of a stack share one footprint. Across and along, it is the extent of the top array plus that cut's enclosure on both sides. It is never narrower than the least width of any metal in the stack (2 um for TopMetal2), and it is rounded up to the 5 nm grid. Each lower level fills the footprint with the array that the layout's `via_array` draws, floor((side - 2 inset + space) / (size + space)) cuts a side at its least pitch, so the model counts the cuts that will be built. For example, a 4 x 4 TopVia2 array at 1.96 um has 7.78 um plates, with 64 TopVia1 and 256 cuts at each of Via4, Via3, Via2 and Via1 under it.

The cut rules are read from the kit's tech JSON at run time. Our arrays use one space and one enclosure on every side, so we take the larger value of each pair the kit gives: the space for arrays over 3 x 3 cuts, and the enclosure at a line end. Where the layout's own table (`VIAS` in `erinf.layout.primitives`) is larger still, its value is used, because the layout is what will be built.

| Cut | Size (um) | Space (um) | Enclosure below / above (um) | Kit's rules | Layout's table |
|---|---|---|---|---|---|
| TopVia2 | 0.90 | 1.06 | 0.50 / 0.50 | `TV2_a`, `TV2_b`, `TV2_c`, `TV2_d` | the same |
| TopVia1 | 0.42 | 0.42 | 0.10 / 0.42 | `TV1_a`, `TV1_b`, `TV1_c`, `TV1_d` | the same |
| Via1 to Via4 | 0.19 | 0.29 | 0.06 / 0.06 | size `V1_a` and `Vn_a`, space `V1_b1` and `Vn_b1` (0.29, and 0.22 for small arrays), enclosure `V1_c1`, `Vn_c1` and `Mn_c1` (0.05, and 0.005 to 0.01 at a side) | 0.06 enclosure, over the kit's 0.05 |

The least pitch of the top cuts is their size plus space, 1.96 um for TopVia2 and 0.48 um for Via4. The kit would allow a Via4 array of at most three cuts in a direction at 0.41 um, but the layout draws every Via4 array at 0.48 um, and the model holds to that.

`erinf.via` refuses an unknown top metal, columns or rows that are not whole numbers of at least 1, a pitch under the least pitch, and a stack outside the range of the inductance formula (below). Every message names the stack and the rule it breaks.

### Resistance

Each cut has the resistance that the ITF's VIA line gives as RPV, 1.1 ohm for TopVia2, 2.2 ohm for TopVia1 and 9 ohm for Via1 to Via4. The cuts of a level are in parallel and the levels in series, so R is the sum over the levels of RPV over the count. The plates' own resistance between the cuts is left out, and R is the DC value.

The ITF gives no temperature coefficient for the cuts. We scale them with the metals' TC1 and TC2 (the kit's aluminium parasitic resistor, as for the line), which is our assumption. R then rises by 25.8% from 27 C to 100 C.

### Inductance

L is the partial self-inductance of one post of height h and radius r, after M. E. Goldfarb and R. A. Pucel, "Modeling via hole grounds in microstrip", IEEE Microwave and Guided Wave Letters, vol. 1, no. 6, 1991:

  L = (mu0 / 2 pi) [h ln((h + sqrt(r^2 + h^2)) / r) + 1.5 (r - sqrt(r^2 + h^2))]

h runs from Metal1's top face to the bottom face of the top metal, read from the ITF's layer order in the same way as the line's height. It is 9.73 um from TopMetal2 and 3.59 um from Metal5. The whole array is taken as one post whose radius is the geometric mean distance of its footprint, r = 0.2235 (a + b) for plates of sides a and b. That constant is the standard self-GMD of a rectangle (F. W. Grover, "Inductance Calculations"). We could not confirm the chapter. Treating the array and its plates as one solid post is our own step.

The paper was not at hand here. The Qucs technical documentation (chapter "Microstrip components", section "Microstrip via hole") quotes the model as verified numerically and experimentally for h < 0.03 lambda0. The TopMetal2 stack meets that up to 924 GHz. The Microwaves101 encyclopedia page "Microstrip via hole inductance" says the formula was fitted to vias 100 to 631 um high, so our stacks are 10 to 30 times shorter than any via it was checked on. Neither source states a bound on r against h.

The bound on r is our own. `erinf.via` takes a stack as a post only while its equivalent radius is at most its height (r <= h), because in a flatter stack the current no longer runs as in a post. It refuses a stack past that. From TopMetal2 this allows square arrays up to 11 x 11 at 1.96 um, and from Metal5 up to 17 x 17 at 0.48 um.

The estimate leaves out the spreading of the return current in the Metal1 ground around the foot of the stack, the plates between the levels, and the mutual inductance to neighbouring stacks. The line's own ground return under the strip is in the line model, so the stack adds only the vertical path.

### Figures

From `erinf.via` on the kit's files. X is the reactance of L at 60 GHz.

| Stack | Plates (um) | Cuts under the top level | r (um) | R at 27 C (ohm) | R at 100 C (ohm) | L (pH) | X (ohm) |
|---|---|---|---|---|---|---|---|
| TopMetal2, 2 x 2 TopVia2 at 1.96 um | 3.86 | 16 TopVia1, 64 of each Via | 1.725 | 0.975 | 1.226 | 2.28 | 0.86 |
| TopMetal2, 3 x 3 TopVia2 at 1.96 um | 5.82 | 36 TopVia1, 144 of each Via | 2.602 | 0.433 | 0.545 | 1.71 | 0.64 |
| TopMetal2, 4 x 4 TopVia2 at 1.96 um | 7.78 | 64 TopVia1, 256 of each Via | 3.478 | 0.244 | 0.307 | 1.35 | 0.51 |
| TopMetal2, 5 x 5 TopVia2 at 1.96 um | 9.74 | 121 TopVia1, 400 of each Via | 4.354 | 0.152 | 0.191 | 1.11 | 0.42 |
| Metal5, 10 x 10 Via4 at 0.48 um | 4.63 | 100 of each Via | 2.070 | 0.360 | 0.453 | 0.32 | 0.12 |
| Metal5, 17 x 17 Via4 at 0.48 um | 7.99 | 289 of each Via | 3.572 | 0.125 | 0.157 | 0.19 | 0.07 |
| Metal5, 20 x 20 Via4 at 0.48 um | 9.43 | 400 of each Via | 4.215 | refused (r over h) | | | |

## Connections of the transistors

Every terminal of Q1 to Q4 reaches the element it drives through a connection: a via stack from the terminal's metal in the npn13G2 PCell up to the metal of that element, and a short lateral run on one of the two metals. The design point holds each as the element `conn`, and the notes on the LNA give the plan and the figures of every one. Until extraction, the simulation view carries each connection as a series R and L with half its C to ground at each end, in closed form like the line and the via. `erinf.conn` holds the model.

### The stack

The stack is the via model above, from a named bottom metal up to a named top metal instead of from TopMetal2 or Metal5 down to Metal1 (`erinf.via.Stack`). The top cut's array sets the plates, every lower level fills them as the layout draws it, and R is the sum over the levels of RPV over the count, with the metals' TC. A stack of two levels or more is a post, with Goldfarb and Pucel's L and the bound r <= h, where h runs from the top face of the bottom metal to the bottom face of the top metal (8.74 um from Metal2 to TopMetal2, 3.59 um from Metal1 to Metal5, 4.93 um from Metal1 to TopMetal1). A stack of one level is flat: Via1 alone from Metal1 to Metal2 is 0.50 um high under plates of 7 to 15 um. There the post formula is outside its range, and we take the stack as a bar of rectangular section, the plates' footprint, carrying its current over the height h, with the bar's partial self-inductance below. For the cascode join of stage 1 (124 Via1 under 14.71 x 1.75 um) that is 0.011 pH. A stack to the ground is never flat, so the ground stacks keep their model and their bound.

### The run

The run's R is its metal's sheet resistance from the ITF (RPSQ), times its length over its width, with the metals' TC1 and TC2 as for the line. It is the DC value. Its skin effect at 60 GHz is left out, as it is for the via stacks.

The run's L is the partial self-inductance of a bar of width w, the metal's thickness t from the ITF and length l, in the exact form of C. Hoer and C. Love, "Exact inductance equations for rectangular conductors with applications to more complicated geometries", Journal of Research of the National Bureau of Standards, vol. 69C, no. 2, 1965 (their equation for the self-inductance of a rectangular bar; A. E. Ruehli, "Inductance calculations in a complex integrated circuit environment", IBM Journal of Research and Development, vol. 16, no. 5, 1972, builds the partial inductances of integrated circuits on the same integral):

  L = (2 mu0 / (pi w^2 t^2)) sum over x in {w, 0}, y in {t, 0}, z in {l, 0} of (-1)^(number of zeros) F(x, y, z)

  F = (y^2 z^2 / 4 - y^4 / 24 - z^4 / 24) x ln((x + r) / sqrt(y^2 + z^2)) + the same with x and y swapped + the same with x and z swapped + (x^4 + y^4 + z^4 - 3 x^2 y^2 - 3 y^2 z^2 - 3 x^2 z^2) r / 60 - (x y z^3 / 6) atan(x y / (z r)) - (x y^3 z / 6) atan(x z / (y r)) - (x^3 y z / 6) atan(y z / (x r)), with r = sqrt(x^2 + y^2 + z^2).

A term whose factor vanishes is 0, and so is its logarithm's limit. The form is exact for a uniform current along a bar of any proportions, which matters because our runs are about as long as they are wide: the cascode join's Metal2 is 14.8 um wide and 2.7 um long. For a long bar it becomes the bar of rectangular section in F. W. Grover, "Inductance Calculations", L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]. None of the three was at hand here, and the form was taken as quoted in an open calculator's source that cites Hoer and Love. We hold the form to a numerical integral instead: mu0 / (4 pi w^2 t^2) times the integral of 1 / |r - r'| over the bar twice, which folds to 8 times the integral of (w - x)(t - y)(l - z) / r over one octant. scipy's integral agrees within 1e-6 at 14.8 x 0.49 x 2.705, 2.24 x 0.42 x 11.45 and 20 x 20 x 20 um. The 20 um cube gives 3.76 pH. For a 2 x 3 x 100 um bar Grover's form gives 84.001 pH and the exact one 84.002 pH, while for the cascode join Grover's gives 0.41 pH against the exact 0.28 pH.

The stack's current runs up and the run's current runs across, and the mutual partial inductance of two conductors at right angles is zero, because it is the integral of dl . dl' / r. So the connection's L is the stack's plus the run's, and its R the sum of both. Partial inductances leave out the return. The ground lies some 10 um under a TopMetal2 run and is not under the runs beside and over the devices at all, so the loop's L is somewhat less than the partial self-inductance, and the estimate errs high, the side that stability can bear.

### The capacitance

C to ground is the run's area and edge with Magic's coefficients of its metal over Metal1 in the kit's default extract style, as the pads' estimate is (`erinf.linecap.tech_coefficients`, which now reads any metal). A Metal1 run has no Metal1 under it, and takes Metal1 over the substrate.

| Run's metal | Area (aF/um2) | Edge (aF/um) |
|---|---|---|
| Metal1, over the substrate | 35.015 | 39.585 |
| Metal2 | 67.225 | 49.543 |
| Metal5 | 10.000 | 29.935 |
| TopMetal1 | 7.304 | 39.678 |
| TopMetal2 | 3.716 | 32.318 |

Half of C goes at each end of the series R and L. That pi section is the first-order lumping of a uniform line, whose ABCD it matches to first order in its length, while all of C at one end would put half of it on the wrong side of the whole L. The runs lie over their own stacks' plates or over the devices, where the ground has no Metal1, so over Metal1 is an upper bound on their C. With Metal2 over the substrate (18.18 aF/um2 and 34.80 aF/um) the cascode join's two runs would have 2.0 fF each instead of 4.4 fF. The plates of the stacks below the run's metal, and the coupling between connections (the cascode join's Metal2 over the cascode base's Metal1, for one), are left to extraction.

### Figures

From `erinf.conn` on the kit's files for the plan of the notes on the LNA, R at 27 C. A connection without a stack is its run alone.

| Connection | Stack | Plates (um) | Cuts under the top level | Stack R (ohm) | Stack L (pH) | Run | Run R (ohm) | Run L (pH) | C (fF) |
|---|---|---|---|---|---|---|---|---|---|
| KQ1E | Metal2 to TopMetal2, 7 x 2 TopVia2 at 2.15 um | 14.8 x 4.05 | 68 TopVia1, 248 of Via4 to Via2 | 0.220 | 0.93 | TopMetal2 4.05 x 9.45 um | 0.026 | 3.15 | 1.01 |
| KQ1B | Metal1 to TopMetal2, 7 x 2 TopVia2 at 2.165 um | 14.89 x 4.065 | 68 TopVia1, 248 of Via4 to Via1 | 0.256 | 1.14 | Metal1 14.89 x 5.95 um | 0.044 | 1.03 | 4.75 |
| KQ1C | Metal1 to Metal2, 31 x 4 Via1 at 0.48 um | 14.71 x 1.75 | none (flat) | 0.073 | 0.01 | Metal2 14.71 x 2.705 um | 0.016 | 0.28 | 4.40 |
| KQ2C | Metal1 to TopMetal2, 7 x 2 TopVia2 at 2.15 um | 14.8 x 4.05 | 68 TopVia1, 248 of Via4 to Via1 | 0.256 | 1.15 | TopMetal2 14.8 x 2.025 um | 0.002 | 0.13 | 1.20 |
| KCB1, KCB2 | Metal1 to TopMetal1, 19 x 4 TopVia1 at 0.855 um | 16.65 x 3.825 | 280 of Via4 to Via1 | 0.158 | 0.28 | TopMetal1 16.65 x 1.91 um | 0.002 | 0.12 | 1.71 |
| KQ3E | Metal2 to TopMetal2, 3 x 2 TopVia2 at 2.75 um | 7.4 x 4.65 | 40 TopVia1, 150 of Via4 to Via2 | 0.418 | 1.37 | TopMetal2 4.65 x 5.75 um | 0.014 | 1.40 | 0.77 |
| KQ3B | Metal1 to Metal5, 15 x 8 Via4 at 0.51 um | 7.45 x 3.88 | 120 of Via3 to Via1 | 0.300 | 0.27 | Metal1 7.45 x 4.665 um | 0.069 | 1.03 | 2.18 |
| KQ3C | Metal1 to Metal2, 15 x 4 Via1 at 0.505 um | 7.38 x 1.825 | none (flat) | 0.150 | 0.02 | Metal2 7.38 x 2.685 um | 0.032 | 0.42 | 2.33 |
| KQ4C | Metal1 to TopMetal2, 3 x 2 TopVia2 at 2.75 um | 7.4 x 4.65 | 40 TopVia1, 150 of Via4 to Via1 | 0.478 | 1.66 | TopMetal2 7.4 x 2.325 um | 0.004 | 0.25 | 0.69 |
| KQ2E | none | | | | | Metal2 14.8 x 2.705 um | 0.016 | 0.28 | 4.43 |
| KQ2B | none | | | | | Metal1 2.24 x 11.45 um | 0.562 | 6.22 | 1.98 |
| KQ4E | none | | | | | Metal2 7.4 x 2.685 um | 0.032 | 0.42 | 2.33 |
| KQ4B | none | | | | | Metal1 2.24 x 7.75 um | 0.381 | 3.65 | 1.40 |

## Tests

The line's tests are in `tests/test_tline.py` and `tests/test_ladder.py`, the via stack's in `tests/test_via.py`, and the connection's in `tests/test_conn.py`.

| Test | What it holds |
|---|---|
| `test_plain_line_agrees_with_scikit_rf` | Z0 and eps_eff with the cover off against scikit-rf's MLine (Hammerstad and Jensen with Kirschning and Jansen) at 6, 10 and 18 um, within 2%. MLine has no cover, so the cover correction is off. |
| `test_resistance_at_60_ghz_against_the_skin_depth` | R' of a 10 um line against a hand value from the skin depth and sheet values (strip's current on two faces, ground's over 2 pi H), within 10% |
| `test_capacitance_against_magic` | C' against Magic at 6, 10 and 18 um, within 5% |
| `test_model_meets_ihp_measured_line` | Z0, eps_phase and loss of the 15 um line at 60 GHz against IHP's line, within 3%, 3% and 15% |
| `test_loss_meets_ihp_measured_line` | the loss of the 15 um line at 10, 60 and 90 GHz against both readings of IHP's line, within 15% |
| `test_loss_check_fails_just_past_its_limit`, `test_measured_line_without_a_reading_fails` | the loss check at 14.9% and 15.1% over and under each reading, and a measured point without a reading |
| `test_model_with_smooth_metals_misses_the_measured_loss` | the model with no roughness meets Z0 and permittivity but misses the loss |
| `test_planted_f2_residual_fails_at_90_ghz` | a deliberate test bug, the former model with smooth metals and a shunt residual rising as f^2, meets the loss at 60 GHz and misses both readings at 90 GHz |
| `test_permittivity_from_c_alone_misses_the_measured_line` | C' / C'air misses IHP's permittivity by more than 3%, eps_phase meets it |
| `test_phase_permittivity_against_l_and_c` | eps_phase against its hand value at 60 GHz on 15 um, within 0.5% |
| `test_roughness_factor_against_a_hand_value`, `test_roughness_scales_each_metal_by_its_own_factor` | K of TopMetal2 and Metal1 at 60 GHz against hand values within 1e-4, 1 at DC and without roughness, and each metal's R' scaled by its own K |
| `test_roughness_factor_against_scikit_rf` | K against the ratio of MLine's conductor loss with and without roughness at 10, 60 and 90 GHz, within 1e-6 |
| `test_roughness_at_most_doubles_the_resistance_up_to_500_ghz`, `test_roughness_is_none_at_dc` | R' between the smooth value and twice it, and a finite loss rising with f, from DC to 500 GHz |
| `test_simulated_line_meets_ihp_measured_line_at_60_ghz`, `test_simulated_loss_meets_ihp_measured_line` (in `tests/test_ladder.py`) | the same checks on the line of the fitted series network |
| `test_wheeler_factors_against_a_moment_method` | Wheeler's factors of strip and ground against the moment method at 6 and 15 um, within 3% |
| `test_two_limbs_at_20_um_couple_by_about_a_fifth_of_l` | the image-method hand value and the second review's estimate |
| `test_width_under_the_least_fails`, `test_calculator_refuses_a_narrow_line`, `test_missing_itf_fails`, `test_garbled_itf_line_fails` | bad input stops `erinf` with a message and exit status 1 |
| `test_inductance_of_a_4_by_4_topvia2_stack_by_hand` | L against the formula evaluated with h, a, b and r written out, within 1e-6, and between 1 and 2 pH |
| `test_resistance_of_a_4_by_4_topvia2_stack_by_hand` | the count at each level and R against the hand sum of RPV over the count, at 27 C and 100 C |
| `test_counts_are_what_the_layout_draws` | the counts against the cuts that our primitives draw over the footprint |
| `test_radius_just_over_the_height_is_refused` | 11 x 11 TopVia2 at 1.985 um (r = 9.722 um) is accepted and at 1.99 um (r = 9.745 um) refused |
| `test_bad_arrays_are_refused` | zero columns, zero rows, 2.5 columns, a pitch 0.01 um under the TopVia2 rule and an unknown top metal stop `erinf` with a message |
| `test_missing_itf_fails`, `test_tech_json_without_a_rule_fails` | a missing ITF and a tech JSON without `TV2_b` stop `erinf` with a message |
| `test_larger_arrays_have_less_inductance_and_resistance` | L and R fall from 3 x 3 to 5 x 5 and rise back, and fall with either side alone |
| `test_layout_cuts_are_never_under_the_kit_rules` | the layout's cut size equals the kit's, and its space and enclosures are never under the kit's |
| `test_run_inductance_of_a_long_bar_by_hand` | a 2 x 3 x 100 um TopMetal2 run against Grover's long bar by hand, 84.001 pH, within 1e-4 |
| `test_bar_inductance_against_the_integral` | the exact bar against scipy's integral of 1 / r at three shapes, within 1e-6 |
| `test_short_wide_bar_is_far_under_grovers_long_bar` | the cascode join's run under three quarters of Grover's form, which is outside its range there |
| `test_stack_plus_run_is_the_two_pieces` | a connection's R and L against its stack's from the via model plus its run's, R by hand from the sheet value, at 27 C and 100 C |
| `test_capacitance_from_magics_coefficients_by_hand` | C of a Metal2 run by hand from the tech file's coefficients |
| `test_subcircuit_holds_half_the_capacitance_at_each_end` | the subcircuit's C at each end, R and L against the model |
| `test_unbuildable_connection_is_refused`, `test_design_point_with_a_garbled_connection_is_refused` | a zero or negative width or length, a width 0.005 um under TopMetal2's least, a run on a third metal, an unknown metal, a top under the bottom, zero columns and a pitch under the rule stop `erinf` with a message; the least width is taken |
| `test_terminals_are_where_the_pcell_draws_them` | the terminal strips of `erinf.conn` against the kit's PCell drawn by KLayout at Nx 4 and 8 |
