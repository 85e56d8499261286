# lna, the two-stage cascode LNA

`lna` is the whole amplifier: two cascode stages between 50 ohm GSG pads, with the input, interstage and output networks drawn as TopMetal2 lines and the kit's RF capacitor `cap_rfcmim`. `erinf size --f 60e9 --zs 50 --stages 2` writes it from the device table. The design point is `design/lna/lna.toml`, the schematic `design/lna/lna.sch`, and the benches `design/lna/benches/lna_sp.sp`, `lna_dc.sp`, `lna_supply.sp`, `lna_noise.sp` and `lna_ring.sp`. All seven are generated. CI reruns the command into `build/size/written`, and signoff's `rebuilt` check holds the committed files to what it writes, byte for byte.

| Port | Kind | Note |
|---|---|---|
| RFIN | RF, 50 ohm | GSG pad, DC-blocked by CIN |
| RFOUT | RF, 50 ohm | GSG pad, DC-blocked by COUT |
| VCC | supply, 1.5 V | fed through the probe model in every bench |
| GND | ground | the Metal1 ground field and the G pads |

## Circuit

```
RFIN ── CIN ── N1 ── TLB1 ── B1 ─┤Q1    stage 1: Q1 under Q2, TLE1 from E1 to E1V, VE1 from E1V to GND
                │                       Q2's base VB2 ── RCB1 ── VCC, VB2 ── RD1 ── CB1 ── VCB1 ── GND,
                │                       VB2 ── RH1 ── CH1 ── VCH1 ── GND (the second bypass)
              TLS1                      mirror QR1 (1:8) fed by MO1 from the bandgap, RBR1 = 8 RB1, CM1
                │
               NS1 ── CS1 ── VCS1 ── GND    RB1 feeds Q1's base from M1 into NS1
                │
               RB1 ── M1

C2 ── TLD1 ── N2 ── CIS ── B3 ─┤Q3      stage 2: Q3 under Q4, TLE2 from E3 to E3V, VE3 from E3V to GND
               │                        RB2 feeds B3 from M2; mirror QR2 (1:4) fed by MO2; VB4 as VB2
             TLC1 ── VD1 ── CDEC1 ── VCDEC1 ── GND
                      │
                     RF1 ── VCC

C4 ── TLD2 ── N3 ── COUT ── RFOUT
               │
             TLC2 ── VD2 ── CDEC2 ── VCDEC2 ── GND
                      │
                     RF2 ── VCC

VCC ── CVCC ── VCVCC ── GND
VCC ── RDAMP ── VDAMP ── CDAMP ── VCDAMP ── GND

every terminal of Q1 to Q4 meets its element through a connection (section The transistors' connections)

bandgap: MBG1 ── BGA (QBGA, RBGA), MBG2 ── BGB (RBGP ── BGQ ── QBGB1..8, RBGB), OTA MBGN1/MBGN2 holds BGA = BGB,
         its output BGG drives MBG1, MBG2, MO1 and MO2; start-up MBGP6, MBGN6, MBGN5
```

### The schematic

![The LNA's schematic as erinf size writes it](lna_schematic.png)

The schematic reads as the circuit does. RFIN enters on the left, the input network and stage 1 come first, the interstage follows, then stage 2, and the output network reaches RFOUT on the right. Each stage's mirror sits below it, and the bandgap below both. Every device shows its name and its value in units: a line its width and centreline length in um (and whether it is meandered), an rppd its resistance at the typical corner and 27 C and its w x l, a capacitor its plate's capacitance and size, a via stack its metals and cut array, and a connection its stack (M1 to TM2 is Metal1 to TopMetal2, with its columns and rows) and its run's metal, width and length. The kit symbols' own texts are hidden, because they print the rppd's expression unevaluated and in metres.

`erinf size` writes the sheet through the drawing in `erinf.lna_drawing`, which places every device and wire by name, and `erinf.drawing` writes it. The writer follows every wire from pin to pin and refuses a drawing that joins two nets, leaves a pin open, or puts a label on a net that a line or via merges into another in the LVS view. Such a net is drawn all in wires with one label marked `lvs_ignore=open`, as before. The instances keep the design point's order, so the netlists did not change when the sheet was redrawn. `make netlist` on commit e802f0b (the grid of labels) and on 9cdd4ff (the drawn sheet) wrote byte-identical `lna.sim.spice`, `lna.lvs.spice` and `lna.lines.spice`, and the same for `lna_stage`, compared with `cmp` on 2026-12-22. That comparison was run once. `tests/test_drawing.py` instead holds each netlist to every element of the design point, once, with its nodes and sizes, and refuses a copy of the design point with one element dropped. `make schematic-png` draws the pictures here with xschem and rsvg-convert, and a test refuses a picture whose schematic has changed since.

Each network is a T-section seen from its source side: a series DC block, a shunt stub ended by a capacitor to ground, and a series line to the device. At the input the stub's end NS1 is held at RF ground by CS1, and Q1's bias enters there, so RB1 sits behind the decoupling and adds no noise at the base. The collector feed lines TLC1 and TLC2 are the stubs of the interstage and output networks. Each ends on a node of its own (VD1, VD2), held by its own CDEC and fed from VCC through 10 ohm of rppd (RF1, RF2), so the two stubs never share an RF node.

VCC itself is decoupled on chip by CVCC (2 pF) and by a damping branch, RDAMP of 13.7 ohm in series with CDAMP (8 pF), which holds the resonance of the on-chip capacitance with the probe's inductance to a Q under 1 (section The supply).

Every shunt path to ground drops to the Metal1 ground through a via stack of its own, drawn as the element `via` (symbol `gvia.sym`). In the simulation view a via is the series R and L of the closed form in the notes on the line model (section Via stacks to ground), and in the LVS view it is a short like a line. The end of each emitter line drops from TopMetal2 through 5 x 5 TopVia2 at 1.96 um (0.15 ohm, 1.11 pH), and each capacitor's bottom plate from Metal5 through 17 x 17 Via4 at 0.48 um (0.13 ohm, 0.19 pH). `erinf layout` must draw exactly these arrays, which the design point holds. In the LVS view C2, N2 and VD1 join, as do C4, N3 and VD2, N1 and NS1 join B1, E1V and E3V join GND with E1 and E3, each capacitor's plate node joins GND, and each connection's device side joins the element's net (section The transistors' connections). The schematic wires each merged net to one label that the LVS view drops, so the merged net keeps one name.

Every capacitor that carries RF current is `cap_rfcmim` with its substrate terminal on GND: CIN, CIS and COUT in the signal path, CS1, CDEC1 and CDEC2 at the stubs' ends, CB1, CB2, CH1 and CH2 at the cascode bases, and CVCC and CDAMP on the supply. Its feed width is the model's default of 2 um, the width that signoff's extraction reported for the kit's PCell at review, so that the LVS parameters will agree once the LNA is laid out. Only the mirror nodes' CM1 and CM2 stay `cap_cmim`. The mirror node reaches the RF path only through RB (about 2 kilohms) into NS1, which CS1 holds at RF ground, so no RF current flows in them.

## The transistors' connections

Every terminal of Q1 to Q4 reaches the element it drives through a connection K (KQ1B is Q1's base), an element `conn` of the design point with symbol `conn.sym`. Each is a via stack from the terminal's metal in the npn13G2 PCell up to the metal of the element it meets, and a lateral run on one of those two metals. The path from each cascode base through RD to its bypass needs a stack of its own, because RD's heads are Metal1 and CB's top plate is TopMetal1, so KCB1 and KCB2 join RD's far end to CB, and KCH1 and KCH2 join the second bypass's rppd RH to CH in the same way (section Damping that holds). That makes 16 connections. In the simulation view each is the subcircuit `conn_NAME a b gnd` of the lines file, a series R and L with half its C to ground at each end (notes on the line model, section Connections of the transistors). In the LVS view each is a short (`lvs_ignore=short`). The device's side of a connection has a net of its own, named by device and terminal (Q1B, and RD1N for RD's far end), and the LVS view keeps the element's name for the merged net, so it is the same as before. `erinf.schematic.netlist` wrote `lna.lvs.spice` from the design point of 6ce972e with the 14 connections added, its nets renamed and its sheet drawn by `erinf.lna_drawing`, and it was byte-identical to the one `make netlist` wrote on that commit except for the schematic's path in its first line (`diff`, run once when the connections landed). The LVS view of the design as written since holds the second bypasses too (RH, CH and their via stacks), and its sizes follow the resize; it was not compared line by line with that one.

`erinf size` plans the connections from Nx, from npn13G2's terminal strips (collector and base on Metal1, the emitter on Metal2, each 1.85 Nx um long, the base 0.1 um longer) and from the kit's rules (`erinf.conn.plan`). A layout designer would draw a stage as follows, and `erinf layout` must draw exactly this:

- The lower device's emitter climbs from its Metal2 strip to TopMetal2 over its own strip and the base strip below it, in TopVia2 across the strip's whole length at a pitch stretched to fill it and two rows. The degeneration line leaves along the strips, TopMetal2's spacing of 2 um past the base strip's end.
- The lower device's base runs in Metal1, as wide as its strip is long, under the emitter's plates to a stack below them, to TopMetal2 for TLB1 in stage 1 and to Metal5 for CIS's bottom plate in stage 2. The element starts over that stack.
- The cascode device stands 7.5 um above the lower one, as in `lna_stage`. The lower collector climbs to Metal2 through Via1 over its strip, clear of the emitter's Metal2, and Metal2 runs on to the cascode device's emitter strip. The node C1 (C3) sits half way, so KQ1C and KQ2E each hold half the run.
- The cascode device's base strip is widened by 2 um toward the lower device and runs in Metal1 to the node of RCB and RD, 4 um past the strip's end.
- The cascode collector climbs to TopMetal2 above its strip, and TLD starts at the stack's far edge.
- RD's far head climbs to TopMetal1 over the part of it that CB's side covers, and CB's top plate starts at that stack's far edge. RH's far head meets CH's top plate the same way.

Every stack spans its terminal strip and no more, and takes as many rows as fit 4 um deep at its cut's least pitch (2 um for the Via1 rows under the cascode device's base). These are the connections that `erinf size` printed when it wrote this design:

| Connection | From | To | Stack | Run (um) | R (ohm) | L (pH) | C (fF) |
|---|---|---|---|---|---|---|---|
| KQ1E | Q1E | E1 | Metal2 to TopMetal2, 7 x 2 at 2.15 um | TopMetal2 4.05 x 9.45 | 0.245 | 4.09 | 1.01 |
| KQ1B | Q1B | B1 | Metal1 to TopMetal2, 7 x 2 at 2.165 um | Metal1 14.89 x 5.95 | 0.300 | 2.17 | 4.75 |
| KQ1C | Q1C | C1 | Metal1 to Metal2, 31 x 4 at 0.48 um | Metal2 14.71 x 2.705 | 0.089 | 0.29 | 4.40 |
| KQ2E | Q2E | C1 | none | Metal2 14.8 x 2.705 | 0.016 | 0.28 | 4.43 |
| KQ2B | Q2B | VB2 | none | Metal1 2.24 x 11.45 | 0.562 | 6.22 | 1.98 |
| KQ2C | Q2C | C2 | Metal1 to TopMetal2, 7 x 2 at 2.15 um | TopMetal2 14.8 x 2.025 | 0.258 | 1.28 | 1.20 |
| KCB1 | RD1N | VB2D | Metal1 to TopMetal1, 19 x 4 at 0.855 um | TopMetal1 16.65 x 1.91 | 0.160 | 0.40 | 1.71 |
| KCH1 | RH1N | VB2H | Metal1 to TopMetal1, 9 x 4 at 0.865 um | TopMetal1 8.18 x 1.925 | 0.330 | 0.65 | 0.92 |
| KQ3E | Q3E | E3 | Metal2 to TopMetal2, 3 x 2 at 2.75 um | TopMetal2 4.65 x 5.75 | 0.432 | 2.78 | 0.77 |
| KQ3B | Q3B | B3 | Metal1 to Metal5, 15 x 8 at 0.51 um | Metal1 7.45 x 4.665 | 0.369 | 1.30 | 2.18 |
| KQ3C | Q3C | C3 | Metal1 to Metal2, 15 x 4 at 0.505 um | Metal2 7.38 x 2.685 | 0.182 | 0.44 | 2.33 |
| KQ4E | Q4E | C3 | none | Metal2 7.4 x 2.685 | 0.032 | 0.42 | 2.33 |
| KQ4B | Q4B | VB4 | none | Metal1 2.24 x 7.75 | 0.381 | 3.65 | 1.40 |
| KQ4C | Q4C | C4 | Metal1 to TopMetal2, 3 x 2 at 2.75 um | TopMetal2 7.4 x 2.325 | 0.482 | 1.91 | 0.69 |
| KCB2 | RD2N | VB4D | Metal1 to TopMetal1, 19 x 4 at 0.855 um | TopMetal1 16.65 x 1.91 | 0.160 | 0.40 | 1.71 |
| KCH2 | RH2N | VB4H | Metal1 to TopMetal1, 9 x 4 at 0.865 um | TopMetal1 8.18 x 1.925 | 0.330 | 0.65 | 0.92 |

R is at 27 C and rises with the metals' TC. Stage 2's emitter and cascode collector have 3 TopVia2 a row on their 7.4 um strips, so their stacks carry about twice the resistance of stage 1's.

The stage two-ports that the degeneration, the matching and the refinement use hold their stage's connections (`erinf.cascade.stage_names`), so the sizing sees them from the start. `lna_stage`, the drawn and signed-off cell, keeps its terminals wired straight to its elements. The margin run doubles every connection's L with the ground returns.

### What the connections cost

When the connections landed, `erinf size` wrote the design with them in its view and the line model of the time (the residual loss as f^2 shunt loss). Its verify step, 2026-12-22, against the design of 6ce972e before them (figures at 60 GHz and 1.5 V, NF at 290 K, K and B1 least over 1 to 110 GHz):

| Corner | S21 (dB), before | S21 (dB) | NF (dB), before | NF (dB) | S11 (dB) | Least K, before | Least K | Least K, doubled, before | Least K, doubled |
|---|---|---|---|---|---|---|---|---|---|
| typ | 23.21 | 22.77 | 3.16 | 3.58 | -14.39 | 43.0 | 15.5 at 110 GHz | 20.1 | 5.30 at 110 GHz |
| fast | 27.10 | 25.45 | 2.38 | 2.75 | -12.03 | 32.5 | 13.2 at 110 GHz | 10.4 | 2.45 at 69.7 GHz |
| slow | 16.79 | 16.74 | 4.88 | 5.41 | -16.24 | 74.7 | 40.0 at 110 GHz | 45.6 | 28.2 at 62.0 GHz |
| fast_hot | 23.97 | 22.75 | 3.43 | 3.95 | -14.49 | 48.5 | 20.7 at 110 GHz | 18.7 | 5.54 at 110 GHz |

B1 stays least at 1 GHz, 0.0013 to 0.0021, and the power at typical is 8.23 mW. The slow corner keeps its S21 but loses its NF margin: 5.41 dB against the 5.0 dB kept for extraction. Q2's share of the source's noise at slow rose from 0.51 to 0.71. The cascode node's C is part of that. Its Metal2 runs take Metal2 over Metal1, an upper bound, and with Metal2 over the substrate (1.95 fF a run instead of 4.4 fF) the same view read 5.27 dB and 16.66 dB at slow (a run of the sp bench on a copy of the lines file). The least K now sits at 110 GHz, the top of the specification's band, where the connections' inductance makes the cascodes' negative resistance (review S6). With every connection's L and the returns doubled, K at fast falls to 2.45 at 69.7 GHz. The sections Damping that holds and Resize take the design on from there.

## How erinf size chose each part

The figures below are those that `erinf size --f 60e9 --zs 50 --stages 2` printed when it wrote the committed design on 2026-12-22, from the device table of `erinf device --corner slow` (100 C).

**Operating point of stage 1.** Q1 sits under its cascode at VCE = VCC - VBE(Q2) = 1.5 - 0.778 = 0.722 V at the slow corner and 100 C, so the table's VCE of 0.83 V is the nearer one. Its least NFmin is at 5.59 mA/um2, and Nx 8 has Rs,opt of 51.6 ohm there, the nearest to 50 ohm. IC1 is 2.82 mA.

**Power and stage 2.** The power row allows 12 mW. The budget takes the mirrors at 1.21 times their typical current at the fast corner and 100 C, the plan's figure for a reference fed from VCC (the bandgap gives about 1.18, section The bias reference of the notes on the device), and we keep a tenth in hand, so the typical current may be 12 x 0.9 / (1.5 x 1.21) = 5.95 mA. Stage 1 with its reference takes 3.17 mA, which leaves 2.78 mA for stage 2 with its reference. Stage 2 takes Nx 4 or more, because below that a 1:Nx mirror's reference costs a quarter or more of the stage's current. Of the rows that fit, the greatest Gmax at the table's corner is 10.30 dB, and the least current within 0.1 dB of it is Nx 4 at 7.15 mA/um2, 1.80 mA.

**Bias.** Each mirror is the one of `lna_stage`: QR with Nx 1, RB of 0.5 x 3.6 um and RBR of Nx times RB's resistance, so both base-current drops cancel. RBR's length comes from two ngspice runs of the rppd model, which give its resistance against length. The mirrors no longer take their reference from VCC through RREF, whose current fell 22% at 1.35 V (review S5). One current-mode bandgap feeds both: its PMOS copies MO1 and MO2 source the reference currents into M1 and M2 (the notes on the device, section The bias reference). MO1's and MO2's widths are found by secant on ngspice's operating point of each stage alone on the bandgap at the typical corner, to 1%. MO1 of 43 fingers (85.82 / 1 um) gives 2.821 mA (reference 0.370 mA), and MO2 of 54 fingers (108.03 / 1 um) gives 1.803 mA (reference 0.468 mA). The connections' emitter resistance asks a little more reference current for the same collector current than before them. The cascode bases keep `lna_stage`'s RCB. RD, the rppd in series with CB, is 20 x 0.5 um (10 ohm) in stage 2 as in `lna_stage`, and 80 x 0.5 um (2.5 ohm) in stage 1, whose base resistor's noise reaches the output through stage 1's whole gain (section The cascode's noise). CB becomes the RF short below.

**The RF short.** Above its series resonance a `cap_rfcmim` is an inductor: a 30 x 30 um one resonates at 28.4 GHz with its feed and plate (22 pH against 1.35 pF, the kit's model as `erinf.networks` evaluates it) and is 1.3 + j6.7 ohm at 60 GHz. At a cascode base that inductance makes negative resistance. With CB of 30 um, stage 2 alone had K of -0.20 at 60 GHz (a run of `erinf size` on the way to this design). So every capacitor that must short 60 GHz to ground, CB1, CB2, CS1, CDEC1 and CDEC2, is sized where it is series resonant at f on its via stack: 16.7 x 16.7 um, which with its via is 1.0 ohm at 60 GHz at the typical corner and 1.0 + j0.5 ohm at the slow one, whose plate has 10% more capacitance. The closed forms take the stub's end as that impedance, so the stub is the shorted stub of the closed form less the length of line whose reactance the cap's end leaves.

**Degeneration.** L_E = Zs / (2 pi fT) = 50 / (2 pi x 153 GHz) = 52.1 pH. The via stack to ground gives 1.11 pH of it, and a 10 um line of 135 um at 377 pH/mm the rest. Re(Zin) of stage 1 alone with its connections, with 50 ohm on its collector, is 27.0, 33.3, 39.2, 47.7 and 56.8 ohm for TLE1 of 68 to 271 um at the slow corner. TLE1 is set where Re(Zin) is 0.7 of Zs (`INPUT_REAL_SHARE`), and 111.3 um gives 35.0 ohm. The input network matches the rest. Degenerated to 50 ohm, the design with its connections read NF of 5.89 dB and S21 of 15.99 dB at the slow corner, and 0.7 gave 5.36 dB and 16.56 dB (section Resize). Stage 2 takes half of Zs / (2 pi fT) from its fT of 170 GHz, TLE2 of 59.2 um with its via. Its input need not be 50 ohm, because the interstage network matches whatever it is, and a stage degenerated to Re(Zin) gives about (fT / f)^2 R_load / Re(Zin) of power gain, so the lower Re(Zin) buys gain. Halving L_E raised S21 at the slow corner by 1.1 dB and left the least K of the LNA at 8.6 (table below).

**The stages as two-ports.** Each stage alone with its connections, between ideal DC blocks at the slow corner, gives S21 of 5.23 and 4.94 dB, and K at 60 GHz of 0.71 and 0.80. Neither stage is unconditionally stable on its own. So the networks are not conjugate matches at the collectors. The cascode's output is a few kilohms behind its output capacitance, and a conjugate match to it would be narrow and leave the stage unstable. Each cascode device sees a real load instead, once the feed stub has tuned out its output capacitance: 200 ohm for Q2 and 100 ohm for Q4. Stage 2's load is lower for S22, and because the output T-section can't present 130 ohm: its x1 would need -32.2 ohm, beyond the kit's least `cap_rfcmim` of 7 um. Stage 1 into 300 ohm gave 0.13 dB more S21 at the slow corner and 0.09 dB more NF. On the two-port models, stage 1 gives 12.5 dB of power gain with its load against 6.1 dB into 50 ohm, and stage 2 gives 9.8 dB against 6.6 dB.

**Networks.** The networks are matched on the stages' two-ports at the slow corner and 100 C, where gain and noise are least. The pad is a 60 x 60 um TopMetal2 plate over the Metal1 ground, 21 fF from Magic's TopMetal2-to-Metal1 coefficients (3.716 aF/um2 of area and 32.3 aF/um of edge). That is a stated estimate until the layout extracts it, and the sp bench puts it at both ports. Each T-section comes from its closed form: after the series reactance x1, the shunt b brings the conductance to 1/R_load, and x2 cancels what reactance is left. The DC block is 14 x 14 um unless the section can't exist with it, and x1 is its series reactance from the kit's model, so near its own resonance a 14 um block is only -2.4 ohm. The output needs a smaller one, found by bisection on the model's reactance: COUT of 7.3 x 7.3 um. Each DC block has its bottom plate toward the network's source. The stub and the series line are first set from their closed forms, then set on the lossy line model with the capacitors' own two-port model until the drawn section meets its target. The three networks are solved in turn four times, each on the others' terminations.

The input network gives Q1 neither its conjugate nor its noise optimum, but a source halfway from the first to the second. With the networks as solved, and before the refinement, moving from 0.3 to 0.5 of the way took NF at the slow corner from 5.39 to 5.33 dB and S11 from -17.4 to -14.7 dB, and S11 at the fast corner from -11.8 to -11.2 dB (steps below).

| Network | From | To | x1 | b | x2 | Stub | Series line |
|---|---|---|---|---|---|---|---|
| input | pad, 43.2 - j17.1 ohm | Q1's source 42.2 + j34.9 ohm (conjugate of its input 30.1 + j34.3 ohm, Zopt 54.4 + j35.5 ohm) | -2.4 ohm (CIN 14 um) | -17.93 mS | 14.6 ohm | TLS1 245.4 um | TLB1 113.6 um |
| interstage | Q3's input, 37.5 - j58.3 ohm | Q2's load 45.1 + j83.6 ohm | -2.4 ohm (CIS 14 um) | -22.37 mS | 19.6 ohm | TLC1 166.7 um | TLD1 214.6 um |
| output | pad, 43.2 - j17.1 ohm | Q4's load 79.1 + j40.7 ohm | -25.1 ohm (COUT 7.3 um) | -14.67 mS | 19.9 ohm | TLC2 270.2 um | TLD2 160.4 um |

These are the closed form's lengths. The refinement then moves all six (section The refinement), and the design point holds its lengths.

**The stubs' own decoupling.** With both collector stubs on one VCC node, as in the first sizing, the loop from stage 2's output through TLC2, that node and TLC1 back to stage 1's output makes the LNA unstable: with the capacitors of this design on a shared node, K falls to -252 at 24 GHz at the typical corner and B1 to -0.15 (`tests/test_decoupling.py`). Each stub therefore has its own CDEC and its own feed resistor from VCC. We ran the design, as it stood before the VCC decoupling and the refinement, with feeds of 3.3, 5, 10 and 20 ohm at the typical, fast and slow corners:

| Feed | Least K, fast | Least B1, slow | S21, slow (dB) |
|---|---|---|---|
| 3.3 ohm (60 x 0.5 um) | 6.56 | 0.00092 | 17.17 |
| 5 ohm (40 x 0.5 um) | 8.21 | 0.00114 | 17.08 |
| 10 ohm (40 x 1.27 um) | 10.68 | 0.00183 | 16.96 |
| 20 ohm (40 x 2.81 um) | 12.50 | 0.00315 | 16.87 |

We took 10 ohm. It holds K 30% higher than 5 ohm and B1 60% higher for 0.12 dB of S21, and drops 28 mV at Q2's 2.8 mA. The design draws it as 20 x 0.5 um, the least length of rppd (rule Rppd.e) at that width. `erinf size` refuses a feed that would need a shorter rppd.

Every line is 10 um wide, lengths are snapped to 0.1 um, capacitor sides to 0.1 um and rppd lengths to 0.01 um, so a second run writes identical files. Lines longer than 150 um are marked for a meander.

## Stability with margin

K above 1 and B1 above 0 from 1 GHz to the devices' fmax must hold at every corner with room for what the layout adds. So `erinf size` runs the written schematic a second time at every corner, on a copy of its simulation view (`erinf.sensitivity`) in which every via stack's and every connection's inductance is doubled and each stub decoupling capacitor, CDEC1 and CDEC2, has its series inductance doubled by an added inductor under its bottom plate. The added inductor is the kit model's Lmim and Lfeed plus the via stack's, 16.4 pH for a 16.7 um plate. Lskin is left out, because Rskin across it carries most of the current above about 18 GHz. These are the runs of `erinf size` that wrote this design, 2026-12-22:

| Corner | Least K as drawn | at (GHz) | Least K, doubled | at (GHz) | Least B1 as drawn | Least B1, doubled |
|---|---|---|---|---|---|---|
| typ | 67.5 | 59.12 | 14.3 | 69.24 | 0.00160 | 0.00160 |
| fast | 48.0 | 61.38 | 5.42 | 71.84 | 0.00126 | 0.00126 |
| slow | 119.0 | 57.01 | 40.6 | 63.43 | 0.00202 | 0.00202 |
| fast_hot | 69.0 | 60.54 | 12.2 | 72.51 | 0.00127 | 0.00127 |

These are 1 to 110 GHz. Above the band the same copy is run on sp_high (section Stability above the band). B1 is least at 1 GHz at every corner, as drawn and doubled. The same run on the design before this issue failed: K fell to -1.90 at 69.6 GHz at the fast corner and to -0.10 at the typical one, and B1 to -0.36. The returns alone did nothing much (K 11.0 at fast), and the decoupling's inductance alone did it all. What mended it was the VCC decoupling: with CVCC and CDAMP on VCC, each stub's 10 ohm feed ends on a node that is itself held at RF ground, and the run with the decoupling added and nothing else changed read K of 4.03 at fast with both inductances doubled (the step table below).

`erinf size` prices each measure by running the design with its resistors shorted or its capacitors left out (`erinf.sensitivity.without`), the K above the band on sp_high. From the run that wrote this design:

| Measure | Cost at the slow corner, 60 GHz | Least K at fast without it, 1 to 110 GHz | 110 to 500 GHz |
|---|---|---|---|
| each stub's own 10 ohm feed (RF1, RF2) | 1.04 dB of S21, 0.03 dB of NF | -24.2 at 43.6 GHz, and B1 -0.46 | 4.20 at 215.5 GHz |
| the cascode bases' rppd (RD1, RD2) | 0.45 dB of S21, 0.08 dB of NF | 26.0 at 110 GHz | 12.3 at 142.9 GHz |
| the cascode bases' second bypass (CH1, CH2) | 0.21 dB of S21, nothing of NF | 9.91 at 110 GHz | -1.16 at 131.4 GHz, and B1 -0.10 |
| the second bypass's rppd (RH1, RH2) | -0.10 dB of S21, -0.01 dB of NF | 47.1 at 61.4 GHz | 21.7 at 204.0 GHz |
| the VCC damping branch (RDAMP) | 0.01 dB of S21 | 47.6 at 61.1 GHz | 16.1 at 148.6 GHz |

The stub feeds are what K needs in the band, and the second bypass above it. The second bypass's rppd costs nothing and is there for the margin run, whose least K at fast it holds at 1.23 at 185.5 GHz against -1.16 at 186.3 GHz without it (section Damping that holds). The cascode bases' series rppd RD is not needed for K. Before the connections it worked against it: stage 1 alone at the fast corner read K of 0.53 at 60 GHz with RD1 and 0.95 without it (a study of the stage two-port on the sp grid, 2026-12-22). A resistance in the base of the common-base device is multiplied by its current gain into the collector, with a capacitive sign below the base capacitor's resonance. So RD1 was made a quarter of RD2, and both stay only because `lna_stage`, whose rows are signed off, has RD, and because K and B1 can't see the cascode-base loop. The start-up bench `ring`, which kicks each cascode base, finds it quiet with them (notes on erinf check). `tests/test_sensitivity.py` keeps the issue's case that removing RD makes K fall below 1 as a listed miss (`xfail`).

**B1 and the DC blocks' loss.** At 1 GHz both ports reflect nearly all their power through CIN and COUT, so B1 = 1 + |S11|^2 - |S22|^2 - |Delta|^2 is a difference of numbers near 1. When S12 S21 is small, B1 is close to (1 + |S11|^2)(1 - |S22|^2), so it is set by the power that port 2 can deliver into the LNA at 1 GHz. Most of that goes into RF2 and the supply behind COUT, not into COUT's own loss. `erinf size` checks it by running the design with each DC block's series loss (the kit model's Rmim and Rskin, about 0.8 ohm) raised by 10%: B1 moves by under 0.00001 at every corner (0.00126 to 0.00126 at fast), so 10% less loss leaves it at 0.00125. A negative resistor can't be used for the other sign, because ngspice's noise analysis returns NaN with it, so the step down is the step up mirrored, which holds because the change is small and smooth. The substrate branch behind Cox (about 2 fF) passes almost no current at 1 GHz and is left out.

## Stability above the band

The cascode's connections make negative resistance a little above the band (the review's finding S6), and an oscillation at 120 GHz is as fatal as one at 60 GHz. So the project's rows `k_high` and `b1_high` hold K above 1 and B1 above 0 from 110 GHz up to the greatest fmax of the RF devices, because no device has power gain above its fmax. The specification's rows `k` and `b1` keep their 1 to 110 GHz.

**The top frequency.** We ran `erinf device` at each RF device's bias in this design, Q1 and Q2 at Nx 8 and 2.8 mA, Q3 and Q4 at Nx 4 and 1.8 mA, at the VCEs the lower devices (0.55 to 0.67 V) and the cascode devices (0.83 V) have over the corners, at typ, fast and slow (2026-12-22):

```
erinf device --corner CORNER --nx 8 --vce 0.55 0.67 0.83 --jc 5.556:5.556:1 --out build/device/fmax_nx8
erinf device --corner CORNER --nx 4 --vce 0.55 0.67 0.83 --jc 7.143:7.143:1 --out build/device/fmax_nx4
```

fmax is f sqrt(U) with Mason's U at 20 GHz, where the root of U is on its -20 dB/decade slope at every one of these points (notes on the device). In GHz:

| Devices | VCE (V) | typ, 27 C | fast, 0 C | slow, 100 C |
|---|---|---|---|---|
| Q1, Q2 (Nx 8, 2.8 mA) | 0.55 | 307.5 | 418.7 | 207.3 |
| | 0.67 | 318.2 | 431.0 | 219.1 |
| | 0.83 | 328.1 | 442.9 | 228.4 |
| Q3, Q4 (Nx 4, 1.8 mA) | 0.55 | 322.9 | 441.3 | 216.1 |
| | 0.67 | 334.9 | 454.9 | 230.3 |
| | 0.83 | 345.9 | 468.0 | 240.9 |

The greatest is Q4's 468 GHz at the fast corner. There the dc bench gives Q4 1.95 mA and 0.837 V, and `erinf device --corner fast --nx 4 --vce 0.837 --jc 7.738:7.738:1` gives 477 GHz. The top, `stability.F_HIGH`, is 500 GHz. Note that the typical corner gives 346 GHz at the most, not the 425 GHz at 0.83 V that the plan quotes, which is close to `lna_stage`'s Q1 at the fast corner (426 GHz, notes on the device).

**The bench.** `erinf bench sp_high` is a signoff command like sp. It runs `lna_sp.sp` without noise on the simulation view with `lna.lines_high.spice`, whose ladders are cut for 500 GHz (notes on the line model), in one sweep from 110 to 500 GHz in 0.25 GHz steps. Every local minimum of K, B1 and mu is swept again at a step under 5 MHz. The 60 GHz sp bench, the yield samples, `erinf mc` and `make mc-long` keep the ladders cut for 110 GHz. The bench took a median of 14.8 s of wall time and 16.4 s of CPU at the fast corner, timed as a whole process over five runs on the 8-core machine (2026-12-22). At typ, slow and fast_hot it prints 4.7 to 4.8 s. Most of the fast corner's time is its second ngspice run, about 11 s for eight windows of 64 to 126 points.

These are the schematic items of `make signoff` (`signoff run signoff/lna.toml`) on commit b2de25b (2026-12-22), with the frequencies from the same run's log of `erinf bench sp_high` at each corner:

| Corner | k_high | at (GHz) | b1_high | at (GHz) | Least mu | at (GHz) |
|---|---|---|---|---|---|---|
| typ | 41.9 | 143.59 | 0.176 | 110.00 | 1.088 | 110.00 |
| fast | 16.5 | 148.02 | 0.135 | 120.31 | 1.060 | 119.84 |
| slow | 141.1 | 133.72 | 0.264 | 110.00 | 1.153 | 110.00 |
| fast_hot | 36.3 | 148.22 | 0.158 | 112.75 | 1.076 | 112.63 |

The bench ran 5.3 s at typ, 8.6 s at fast, 10.3 s at slow and 8.4 s at fast_hot in that run, by its own clock. On the design before the second bypass, k_high at fast was 3.18 at 136.84 GHz, and on the ladders cut for 110 GHz the same sweep read K of 3.32 at 136.68 GHz there.

**With margin.** `erinf size` also runs sp_high on the copy with the ground returns and the stub decoupling doubled (section Stability with margin), with the via stacks and the connections of both lines files doubled, at every verify corner. K must stay above 1 and B1 above 0 from 1 to 500 GHz, below 110 GHz on the sp bench and above it on sp_high. A miss is printed among the sensitivity lines and again as the last line of the command, on stderr, and `tests/test_size.py` fails on it. The design is still written, because the margin is mended by damping or resizing it, which the command does not do by itself. From the run of `erinf size` that wrote this design (2026-12-22), from 110 to 500 GHz:

| Corner | Least K, doubled | at (GHz) | Least B1, doubled | at (GHz) |
|---|---|---|---|---|
| typ | 17.95 | 176.59 | 0.149 | 120.77 |
| fast | 1.23 | 185.53 | 0.069 | 134.74 |
| slow | 72.7 | 161.97 | 0.240 | 110.00 |
| fast_hot | 10.25 | 181.91 | 0.127 | 126.14 |

The fast corner holds with little to spare, at 185.5 GHz, where the base network's next resonance sits above the second bypass's (section Damping that holds). The design before the second bypass read K of 0.41 at 133.1 GHz here.

**The review's cases.** `tests/test_sensitivity.py` adds 0.5 ohm, 5 fF and 5 pH at each terminal of Q2 and Q4 on top of the planned connections, on the written design at the fast corner. K stays above 1 and B1 above 0 from 1 to 500 GHz: K is 24.9 at 110 GHz and 8.30 at 130.8 GHz above the band, B1 0.103 at 115 GHz. With 10 pH instead K falls to 0.65 at 122.3 GHz (B1 0.014 at 123 GHz), and the test stays as a listed miss (`xfail`). With 10 pH at every terminal of Q1 to Q4 K reads 0.32 at 110 GHz and -1.18 at 186.6 GHz. These figures are from one run of both benches on copies of the view (2026-12-22), the same computation as the tests.

## Damping that holds

With the connections in the view, the base of each cascode device sees its connection (6.2 pH in stage 1), the node of RCB and RD, and CB on its stack behind RD. Above CB's series resonance at 60 GHz that path is inductive, and the common-base device turns it into negative resistance at its collector from about 110 to 190 GHz. A study on the written design shows where it comes from: with 8 pH at each terminal of Q2 and Q4 alone, the base gives K of -1.07 at 132 GHz at the fast corner, the cascode node (the lower collector and the upper emitter) 0.41 to 0.71, the upper collector 5.9 (runs of the sp bench from 110 to 450 GHz on copies of the view before the resize, 2026-12-22).

So each cascode base has a second bypass, CH1 and CH2, from its node through an rppd of its own (RH, 30 x 0.5 um, 6.7 ohm) and a connection (KCH) to a `cap_rfcmim` of 8.2 um, which is series resonant at 140 GHz on its via stack (`size.short_side`, `HIGH_BYPASS_HZ`). It holds the base near ground through the band where K dipped, and RH damps the base network's next resonance near 186 GHz. With 3 ohm the margin run's least K at fast was 1.62 there, with 6 ohm 2.96, and with 10 ohm the dip near 124 GHz came back (K 1.16), so RH is the rppd of 0.5 um length nearest to 6 ohm (a study on the design before the resize).

We priced each candidate on the written design, in place of the second bypass, as `erinf size` prices its measures: S21 and NF at the slow corner, the least K at the fast corner as drawn, and the least K at the fast corner with every connection's, every via stack's and the stub decoupling's inductance doubled, from 1 to 500 GHz. The runs are of the sp and sp_high benches and the margin run on copies of the view from `build/netlist` at commit b2de25b (2026-12-22, a study script outside the repository):

| Candidate | S21, slow (dB) | NF, slow (dB) | Least K, fast, 1 to 110 GHz | Least K, fast, 110 to 500 GHz | Least K, fast, doubled, 1 to 500 GHz |
|---|---|---|---|---|---|
| the second bypass with its rppd (this design) | 16.56 | 5.36 | 48.03 at 61.4 GHz | 16.49 at 148.0 GHz | 1.23 at 185.5 GHz |
| nothing | 16.79 | 5.36 | 10.15 at 110.0 GHz | -1.28 at 132.4 GHz | -1.51 at 129.4 GHz |
| the second bypass without its rppd | 16.46 | 5.37 | 47.05 at 61.4 GHz | 21.72 at 204.0 GHz | -1.16 at 186.3 GHz |
| RD1 and RD2 doubled (5 and 20 ohm) | 16.47 | 5.44 | 5.37 at 110.0 GHz | -0.39 at 127.4 GHz | -1.46 at 125.0 GHz |
| 1 kohm across each cascode's collector to its stub's decoupled node | 14.83 | 5.56 | 38.40 at 110.0 GHz | 1.43 at 139.1 GHz | -0.69 at 132.7 GHz |
| smaller cascode devices (Q2 Nx 4, Q4 Nx 2), a shorter cascode node | 15.86 | 5.92 | 24.23 at 110.0 GHz | -1.04 at 148.5 GHz | -3.03 at 191.7 GHz |
| a bypass of less inductance: CB doubled as two resonant caps, each on its own stack | 16.79 | 5.35 | 32.76 at 110.0 GHz | 2.97 at 137.1 GHz | -1.01 at 132.1 GHz |

Only the second bypass with its rppd holds the margin run, for 0.23 dB of S21 at the slow corner and nothing of NF. The parallel CB's via in the last row is an R and L of VCB's values that the margin run did not double (0.19 pH). The smaller cascode devices keep the resize's lines, which were refined for Nx 8 and 4, so its S21 and NF are not those of a design sized for them.

## Resize

`erinf size` sized the LNA again with the connections in its view and the line's loss held to IHP's line at 10, 60 and 90 GHz (notes on the line model). Both cost noise. The design sized that way at Re(Zin) = Zs read NF of 5.89 dB and S21 of 15.99 dB at the slow corner and 1.5 V, with Q2 at 0.80 of the source's own noise and Q1 at 0.68. The plan keeps S21 of at least 16.5 dB and NF of at most 5.0 dB there for extraction. Each attempt below is a run of `erinf size` with one constant changed in a copy of the sizing (2026-12-22), except where the table says it changed the written view:

| Attempt | S21, slow (dB) | NF, slow (dB) | Least K, fast, doubled, 1 to 500 GHz |
|---|---|---|---|
| Re(Zin) = Zs, Q1's source halfway to Zopt, no second bypass | 16.36 | 5.87 | |
| the same with the second bypass (no rppd) | 15.99 | 5.89 | 0.16 at 186.4 GHz |
| 1. Q1's source 0.75 of the way to Zopt (and all the way) | 15.76 (15.73) | 5.83 (5.93) | 0.36 (-0.30) |
| 2. Re(Zin) = 0.8, 0.7 and 0.6 Zs, with the second bypass and its rppd | 16.17, 16.56, 16.93 | 5.45, 5.36, 5.43 | 1.49, 1.23, 1.04 |
| 2a. 0.8 Zs with RD1 and RD2 halved (no rppd at the second bypass) | 16.54 | 5.42 | 0.36 at 186.2 GHz |
| 3. on the written view of 0.7 Zs before RH (16.48 dB, 5.38 dB): MO1 1.15 and 1.3 times wider (IC1 up by as much) | 16.93, 17.29 | 5.26, 5.18 | |
| 3a. on the same view: Q2 of Nx 10, 6, 5, 4, 3 | 15.05, 17.36, 17.31, 16.81, 15.85 | 5.48, 5.48, 5.64, 5.90, 6.32 | |
| 3b. on the same view: RD1 at 1.25 and 0.5 ohm | 16.66, 16.76 | 5.34, 5.31 | |

We keep 0.7 Zs (`INPUT_REAL_SHARE`): it meets S21 with 0.06 dB to spare and gives the least NF that keeps the margin run above 1 with room. NF of at most 5.0 dB is out of reach on this view. Less degeneration gave the most (0.5 dB), and the source nearer Zopt did not help. A bigger cascode device lowers Q2's base resistance but adds capacitance at the cascode node, and a smaller one the opposite, and neither wins. Stage 1's current helps most of what is left, 0.18 dB for 30% more, which takes the power at the fast corner and 100 C from 9.8 to about 11.3 mW against the 12 mW row and the tenth we keep in hand, and still misses by 0.18 dB. Q2's noise at the slow corner is 0.60 of the source's, more than the input network's and stage 2's together, 0.38 (section The cascode's noise). The line's width is the next lever (the input network's lines and CS1 give 0.18 of the source's noise), and the cascode's base connection is the next in the layout (KQ2B, 0.56 ohm in a 2.24 um strip of Metal1). `tests/test_size.py` holds S21 at the slow corner and keeps NF as a listed miss with this figure.

## The supply

The probe model (1 nH and 0.5 ohm) and the on-chip decoupling make a resonance at VCC. CVCC is a direct 2 pF `cap_rfcmim` of 36.5 um, and the damping branch is CDAMP, four times that (73 um, 8 pF), through RDAMP. For a damping branch of n times the direct capacitance C fed through L, the resistance that gives the least peak of the impedance is R0 sqrt((2 + n)(4 + 3n) / (2 n^2 (4 + n))) with R0 = sqrt(L / C), and the peak is then R0 sqrt(2 (2 + n)) / n. This is the optimum of parallel R-C damping of an L-C filter in Erickson and Maksimovic, Fundamentals of Power Electronics (input filter design). For 1 nH, 2 pF and n = 4 that is 13.7 ohm and a peak of 19.4 ohm. `tests/test_size.py` holds both formulas to a numerical search of the peak. RDAMP is 20 x 0.78 um of rppd.

The supply bench (`lna_supply.sp`, `erinf.supply`) injects a unit AC current into VCC with both ports on 50 ohm and reads |Z| from 0.1 to 30 GHz at 1000 points per decade. Q is f0 over the band between the points where |Z| has fallen to 1/sqrt(2) of its peak. `tests/test_supply.py` holds this reading to a hand-made parallel RLC (19.98 against 19.99) and to the probe with a bare 4.7 pF (29.13 against 29.17), within 5%.

| Corner | f0 (GHz) | Peak \|Z\| (ohm) | Q |
|---|---|---|---|
| typ | 1.75 | 11.0 | 0.46 |
| fast | 1.67 | 10.6 | 0.44 |
| slow | 1.85 | 11.7 | 0.51 |
| fast_hot | 1.69 | 11.3 | 0.50 |

The peak lies under the closed form's 19.4 ohm because the stub feeds, the CDECs and the bias network are in parallel. They damp the supply on their own too: with RDAMP shorted the peak is 20.1 ohm at 1.48 GHz with a Q of 2.15 at the typical corner, and with the branch removed 23.5 ohm at 2.98 GHz with a Q of 1.24 (a study of the same bench on copies of the view, 2026-12-22). The plan's Q of 40 to 70 is that of a bare capacitor on the probe. Every corner's Q is held at 30 or less by `tests/test_supply.py` on the committed design.

## The cascode's noise

At the review, Q2 gave 31% (typical) and 59% (slow) of the source's own noise, and RD1 5% and 8%. The noise bench (`lna_noise.sp`, `erinf.instance_noise`) runs ngspice's `.noise` at 60 GHz with a 50 ohm source and load, and groups each device's output noise by the LNA's instances. It checks that every device's parts add up to its total and all devices to the output's, and builds the NF at 290 K from the shares, which agrees with the sp bench's within 0.001 dB on this design. `tests/test_instance_noise.py` holds the shares of a hand-made resistor network within 1%. Shares are of the source's own noise at the circuit temperature.

| Instance | typ, before | typ, after | slow, before | slow, after |
|---|---|---|---|---|
| Q1 | 0.475 | 0.475 | 0.661 | 0.663 |
| Q2, the cascode | 0.318 | 0.267 | 0.606 | 0.511 |
| Q3 | 0.111 | 0.050 | 0.163 | 0.091 |
| TLS1 | 0.070 | 0.073 | 0.076 | 0.077 |
| RD1, the cascode base's rppd | 0.049 | 0.011 | 0.080 | 0.019 |
| Q4 | 0.021 | 0.015 | 0.062 | 0.044 |
| TLC1 | 0.033 | 0.024 | 0.051 | 0.038 |
| TLB1 | 0.032 | 0.024 | 0.035 | 0.026 |
| CS1 | 0.035 | 0.033 | 0.033 | 0.031 |
| CDEC1 | 0.021 | 0.015 | 0.030 | 0.021 |
| CIN | 0.020 | 0.019 | 0.020 | 0.019 |
| NF at 290 K (dB) | 3.61 | 3.22 | 5.39 | 4.90 |

Before is the design at the start of this work, after is this design, both from the noise bench (the verify step of `erinf size`). Q2's noise is mostly its collector shot noise, about as large at the output as Q1's own. Q1's collector noise is partly fed back by the degeneration, while Q2's reaches the output in the share that Q1's collector node passes to ground instead of into Q2's emitter. We tried each of the review's remedies, in study runs of `erinf size` with the stage changed in a copy of the sizing (2026-12-22, not commands of the repository):

| Change | NF, slow (dB) | S21, slow (dB) | Q2's share, slow |
|---|---|---|---|
| none (the design before) | 5.39 | 16.97 | 0.61 |
| Q2 of Nx 4, half the capacitance at Q1's collector | 5.40 | 17.72 | 0.68 |
| Q2 of Nx 10, with RD1 of 5 ohm and the source halfway to Zopt | 5.07 | 16.43 | 0.54 |
| a stub of 100 to 450 um from Q1's collector to a grounded 16.7 um cap, with RD1 of 5 ohm | 10.93 (100 um) to 5.27 (450 um) | 10.54 to 16.49 | 4.88 to 0.44 |
| RD1 and RD2 of 5 ohm | 5.20 | 17.48 | 0.57 |
| RD1 of 2.5 ohm, the source halfway to Zopt, refined (this design) | 4.90 | 17.69 | 0.51 |

A smaller Q2 runs at twice the current density, and its share rose rather than fell, so halving the capacitance it adds at the node did not help. We did not separate the causes. A stub tuning the node lowered Q2's share only at 450 um, and even there it cost a dB of S21 and left NF 0.07 dB worse than the smaller base resistors alone. Shorter stubs load the node and cost far more. The smaller RD1 and the higher gain of stage 1 that the refinement found are what the design keeps. Q2 still gives half the source's noise at the slow corner.

On the resized design with its connections (the run of `erinf size` that wrote it), the shares at the slow corner are Q1 0.744, Q2 0.601, TLS1 0.112, Q3 0.087, TLC1 0.057, Q4 0.052, TLB1 0.037 and CS1 0.031, for NF of 5.36 dB, and at typical Q1 0.536, Q2 0.306 and TLS1 0.109, for 3.55 dB. Degenerated to Zs, before the resize, Q2 gave 0.80 at slow (section Resize).

## The refinement

After the closed form, the six lines TLS1, TLB1, TLC1, TLD1, TLC2 and TLD2 are refined on the cascade of the tool's own two-port models (`erinf.cascade`). Each stage is its ngspice sweep at its bias from 1 to 110 GHz with its noise parameters, each line the line model, each RF capacitor the kit's `cap_rfcmim` model on its via stack, each pad its estimate, and the two collector stubs with their CDECs, feeds, the supply's own parts and the probe form one passive two-port from N2 to N3. Chain matrices and their noise correlation matrices (Hillbrand and Russer) are multiplied over frequency, and every passive part carries its thermal noise at the circuit temperature. The algebra is our own in numpy, because scikit-rf's noisy cascade took about a hundred times as long per evaluation; `tests/test_cascade.py` holds it to scikit-rf's cascade on an amplifier and a lossy line, and the model returns its result as a scikit-rf network.

The goal is a sum of hinge penalties against the specification's limits less margins: S21 at least 16.5 dB and NF at most 5.0 dB at the slow corner, S11 at most -12 dB at the slow and fast corners, K at least 2 and B1 at least 0.0005 over 1 to 110 GHz at both, and S22 at most -11 dB over 57 to 66 GHz at the slow corner, with a tenth of the weight because its row is a stretch row. scipy's differential evolution searches within 25% of each closed-form length with a fixed seed and a population of 48 for 6 generations, and a counting wrapper stops it at 400 evaluations. The result never scores worse than the start. For this design it took 338 evaluations on a grid of 148 points and about 5 s, and the score went from 1.374 to 0.935. What is left is mostly the NF's hinge at the slow corner (section Resize) and S22's.

| Line | Closed form (um) | Refined (um) |
|---|---|---|
| TLS1 | 245.4 | 281.8 |
| TLB1 | 113.6 | 104.8 |
| TLC1 | 166.7 | 205.8 |
| TLD1 | 214.6 | 195.2 |
| TLC2 | 270.2 | 219.2 |
| TLD2 | 160.4 | 180.5 |

`erinf size` prints the cascade's figures beside ngspice's for the written schematic:

| Figure | typ, cascade | typ, ngspice | fast, cascade | fast, ngspice | slow, cascade | slow, ngspice |
|---|---|---|---|---|---|---|
| S21 (dB) | 23.41 | 23.11 | 27.11 | 26.84 | 16.83 | 16.56 |
| NF, 290 K (dB) | 3.55 | 3.55 | 2.71 | 2.71 | 5.36 | 5.36 |
| S11 (dB) | -12.84 | -13.13 | -12.74 | -13.06 | -12.53 | -12.71 |
| S22, largest in band (dB) | -5.05 | -5.28 | -4.48 | -4.70 | -5.20 | -5.35 |
| least K | 12.8 at 110 GHz | 67.5 | 9.83 at 110 GHz | 48.0 | 43.2 at 110 GHz | 119.0 |
| least B1 | 0.00161 | 0.00160 | 0.00127 | 0.00126 | 0.00203 | 0.00202 |

With the connections the cascade's S21 runs 0.3 dB over ngspice's, and its least K falls at 110 GHz, where the sp bench reads more. Before the connections the cascade read K a few percent high, because its grid has no refinement of the minima. `tests/test_cascade.py` holds the cascade to the sp bench at the slow corner (now a listed miss with the figures above), requires two runs with one seed to give one design, checks that the count of evaluations never passes its bound, and that a figure just past each limit scores worse than one just inside.

## From the first sizing to this one

The first sizing met every row on a view with lossless-looking lines, ideal capacitors and no ground returns (design review, S1 to S3). These runs of `erinf size` on this machine, 2026-12-22, took it to the present design one step at a time, each on the simulation view of the step. Figures are at 60 GHz, NF referred to 290 K.

| Step | S21, slow (dB) | NF, slow (dB) | S11, slow (dB) | S11, fast (dB) | Least K, fast, doubled |
|---|---|---|---|---|---|
| first sizing, on its own view | 16.38 | 5.02 | -13.56 | -20.67 | |
| the line's loss held to IHP's line, networks solved again | 16.03 | 5.13 | -13.07 | | |
| cap_rfcmim at resonance, via stacks, stubs decoupled on their own (5 ohm) | 15.59 | 5.59 | -12.11 | -25.35 | |
| matched at the slow corner | 15.91 | 5.52 | -19.65 | -12.69 | |
| Q1's source 0.3 of the way to Zopt | 15.95 | 5.31 | -17.36 | -11.90 | |
| stage 2's degeneration halved | 17.06 | 5.39 | -17.31 | -11.89 | |
| stub feed of 10 ohm | 16.97 | 5.39 | -17.38 | -11.83 | -1.90 |
| VCC decoupled with its damping branch | 16.98 | 5.39 | -17.36 | -11.77 | 4.03 |
| Q1's source halfway to Zopt | 16.94 | 5.33 | -14.73 | -11.21 | 4.03 |
| RD1 of 2.5 ohm | 17.69 | 5.10 | -15.56 | -15.06 | 7.59 |
| the six lines refined (the design of 56932e6) | 17.69 | 4.90 | -16.01 | -12.87 | 11.06 |
| the transistors' connections in the view, sized again | 16.74 | 5.41 | -16.24 | -12.03 | 2.45 (1 to 110 GHz) |
| the line's loss as the metals' roughness, sized again | 16.36 | 5.87 | | | |
| the second bypass at each cascode base, without its rppd | 15.99 | 5.89 | -17.15 | -14.85 | 0.16 at 186.4 GHz |
| stage 1 degenerated to 0.7 of Zs | 16.48 | 5.38 | | | |
| the second bypass's rppd RH (this design) | 16.56 | 5.36 | -12.71 | -13.06 | 1.23 at 185.5 GHz |

The last column is the least K at the fast corner with the ground returns and the stub decoupling's inductance doubled (section Stability with margin), and from the connections on every connection's as well, from 1 to 500 GHz once sp_high ran in the margin run. The last five steps are runs of `erinf size` on 2026-12-22 (sections Damping that holds and Resize), and the line-model step is the measure's price in the run after it. The four steps before them were runs of this version of `erinf size` with the later steps left out in a copy of the sizing.

The design of 56932e6 was sized when the notes on the line model carried the residual of IHP's line as shunt loss that rises as f^2. They now carry it as the metals' roughness, series resistance that IHP's line shows directly (notes on the line model, section Where the rest of the loss sits), and this design is sized on that model. Carried as series resistance rising as the square root of f, with its equal internal reactance, the same loss at 60 GHz gave the design with the 10 ohm stub feed 15.75 dB and 5.61 dB at the slow corner and 24.57 dB and 2.94 dB at the fast one (a run with the line model's series impedance changed in the study's own copy, 2026-12-22), 1.22 dB and 0.22 dB worse than with the shunt residual. That run was not repeated on this design.

## Figures at every corner

The schematic's simulation view (each line an RLGC ladder from the line model, each via and connection its R and L, each RF capacitor the kit's `cap_rfcmim`) with the bench's pad estimate and the VCC probe model. Each port's ground returns through its own G pads to its own probe. The view takes the ground as ideal, and with a ground path that the input and output share (a single bond wire, for example), K and B1 fail. These are the schematic items of `make signoff` (`signoff run signoff/lna.toml`) on commit b2de25b, 2026-12-22 (`build/signoff/lna/spec/values.csv`). NF is referred to 290 K. K and B1 are the least over 1 to 110 GHz on the grid of the review's finding D7, with every local minimum refined to a step of 4 MHz, and k_high and b1_high the least from 110 to 500 GHz (section Stability above the band).

| Row | Limit | typ | fast | slow | fast_hot |
|---|---|---|---|---|---|
| s21 (dB) | at least 15 | 23.11 | 26.84 | 16.56 | 23.69 |
| nf (dB) | at most 6 | 3.55 | 2.71 | 5.36 | 3.85 |
| s11 (dB) | at most -10 | -13.13 | -13.06 | -12.71 | -13.42 |
| k | above 1 | 67.5 | 48.0 | 119.0 | 69.0 |
| b1 | above 0 | 0.00160 | 0.00126 | 0.00202 | 0.00127 |
| k_high (project) | above 1 | 41.9 | 16.5 | 141.1 | 36.3 |
| b1_high (project) | above 0 | 0.176 | 0.135 | 0.264 | 0.158 |
| power (mW) | at most 12 | 8.29 | 8.97 | 7.94 | 9.78 |
| ring | at most 0.01 | 0.0047 | 0.0044 | 0.0026 | 0.0014 |
| s22_band (dB, stretch) | at most -10 | -5.28 | -4.70 | -5.35 | -5.55 |

The yield row (40 mismatch samples at 1.35 V, at least 0.9 of them with S21 of at least 12 dB and NF of at most 7 dB) is 1.0 at typ, fast and slow in the same run. The method and the 1000-sample yields, with the one sample whose bias settled low, are in the notes on erinf mc.

In the same run the least VCE of any device is 0.489 V, at the fast corner and 1.35 V, and the largest is 0.860 V, at the fast corner and 1.5 V (project rows lna_vce_min and lna_vce_max, at least 0.45 V and at most 1.2 V, at 1.35 V and 1.5 V at every corner).

Every schematic item passes at every corner. The layout items stay in `signoff/pending`, because the LNA is not laid out yet. What is weak:

- The slow corner holds S21 with 1.56 dB to spare against the row and 0.06 dB against the 16.5 dB kept for extraction, and NF with 0.64 dB against the row but 0.36 dB over the 5.0 dB kept (section Resize). The fast corner holds S11 with 3.06 dB and the slow one with 2.71 dB.
- The margin run holds K above the band at the fast corner at 1.23 (185.5 GHz), and the review's case of 10 pH more at each cascode terminal reads K of 0.65 (section Stability above the band).
- Q2 gives 0.60 of the source's own noise at the slow corner (section The cascode's noise).
- The transistors' connections are planned, not drawn. The cascode node's C takes its Metal2 over Metal1, an upper bound, and the coupling between neighbouring connections is not modelled.
- S22 over 57 to 66 GHz is -4.7 to -5.6 dB, against -10 dB for the stretch row (section Rows out of reach).
- B1 is least at 1 GHz, 0.0013 to 0.0020. It is set by the stub feed and the supply behind the output's DC block, not by the block's own loss (section Stability with margin), but it is small.
- Neither stage alone is unconditionally stable at 60 GHz, and at the fast corner stage 1's output resistance with its source is negative (-0.37 ohm), so the Friis proof of `erinf check` takes exchangeable gains there (notes on erinf check). K and B1 of the whole amplifier can't exclude an internal loop. The start-up bench `ring` kicks both cascode bases and VCC, and every ratio stays under its row, the largest (0.0047) the bandgap still settling 20 ns after VCC steps up from 0 V.

## Rows out of reach

**s22_band (stretch).** The largest S22 over 57 to 66 GHz is -4.7 dB at the fast corner and -5.6 dB at fast_hot on this design (`make signoff` on b2de25b), against -10 dB. On the design of 56932e6, which the attempts below started from, it was -3.2 dB and -4.8 dB. Q4's cascode output is a few kilohms behind its output capacitance, and the output network gives Q4 100 ohm once that capacitance is tuned out, so looking back from the pad one sees a network ending in a nearly lossless, reactive, high-impedance node. We made three attempts, each a run of `erinf size` with one change in a copy of the sizing (2026-12-22):

| Attempt | S22, largest in band (dB) | S21, slow (dB) | NF, slow (dB) |
|---|---|---|---|
| this design | -3.24 (fast) to -4.84 (slow) | 17.69 | 4.90 |
| 1. the refinement with S22 weighted as a binding row | -3.25 to -4.96 | 17.32 | 4.95 |
| 2. Q4's load lowered from 100 to 75 ohm (and 60 ohm) | -2.68 to -3.37 (-1.68 to -2.19) | 16.54 (16.25) | 4.98 (4.97) |
| 3. a 200 ohm rppd from RFOUT to ground (and 100 ohm) | -3.60 to -6.29 (-3.79 to -7.17) | 16.57 (15.50) | 4.92 (4.93) |

The line lengths can't do it: with S22 as heavy as the binding rows, the refinement gained 0.1 dB. A lower load for Q4 made S22 worse and cost gain. A higher one can't be drawn: 130 ohm would need a DC block under the kit's least `cap_rfcmim`. A shunt resistor at the pad absorbs what the output reflects, but 200 ohm takes 1.1 dB of the slow corner's S21 for 1.5 dB of S22, and 100 ohm puts S21 at 15.50 dB, 0.5 dB above its limit, while S22 is still -3.8 dB at fast. The shunt also raised B1 at 1 GHz to about 0.37, which is worth keeping in mind. By our estimate, reaching -10 dB over a 15% band needs the cascode's output itself loaded to about 50 ohm through the network, which costs about half of stage 2's power gain, 3 dB, more than the slow corner's 2.7 dB of S21 margin, or else a different output stage. The row is a stretch row, so it stays printed as missed.

**The slow corner's NF kept for extraction.** Not a row of the specification, whose 6 dB the design meets with 0.64 dB to spare, but the plan keeps NF of at most 5.0 dB at the slow corner before extraction. The design reads 5.36 dB. The section Resize gives the attempts and why each falls short.

## Benches

The sp, sp_high, dc and ring benches are signoff commands (`erinf bench sp`, `erinf bench sp_high`, `erinf bench dc` and `erinf bench ring`, `cell = "lna"`). Each includes `$SIGNOFF_HEADER`, then the simulation view and the lines file from `build/netlist` (sp_high the one cut for 500 GHz), and runs ngspice in `$SIGNOFF_DIR`. Signoff hands the LVS view of the schematic in `$SIGNOFF_NETLIST`, and the bench checks that it holds exactly the devices of our own LVS view. Anything else, an extracted netlist in particular, makes the bench exit with 1 and say that the post-layout deck is not built, so that no layout item can pass on a schematic simulation. Each bench prints a comment line naming the view it simulated.

| Bench | Figures |
|---|---|
| sp | s21_db, s11_db and nf_db (290 K) at 60 GHz, nf_circuit_db (ngspice's, at the circuit temperature), s22_max_db over 57 to 66 GHz in 0.25 GHz steps, k_min and b1_min with their frequencies |
| sp_high | k_high_min, b1_high_min and mu_high_min from 110 to 500 GHz with their frequencies, on the lines cut for 500 GHz, and a comment line with the points, the windows and the run time |
| dc | power_mw from the supply with the bias, ic_NAME_ma and vce_NAME of every npn13G2, iref_mo1_ma and iref_mo2_ma (the bandgap's copies into the mirrors), bias_ma (the supply's current less the cascode collectors': the references, the bandgap and the cascode bases), vce_min and vce_max |
| supply | run by `erinf size` only: the largest \|Z\| at VCC from 0.1 to 30 GHz, its frequency and its Q |
| ring | the signoff command `erinf bench ring`: the largest ringing ratio after the VCC ramp and the kicks (notes on erinf check) |
| noise | run by `erinf size` and `erinf check`: each instance's output noise at 60 GHz as a share of the source resistor's, and the NF built from the shares |

The sp bench sweeps 1 to 10 GHz at 200 points per decade and 10 to 110 GHz in 0.25 GHz steps, asks `stability.refine_windows` for a window from the grid point below to the one above every local minimum of K and B1, and sweeps each window again at a step under 5 MHz in a second ngspice run. The NF conversion is tested on a matched 3.0 dB resistive pad in place of the LNA, which reads 3.58 dB at 100 C and 3.0 dB at 16.85 C (`tests/test_size.py`).

## Another frequency

`erinf size --f F` sizes the same topology at another frequency from 1 to 110 GHz. It reads the slow corner's device table made at F, which `erinf device --hbt npn13G2 --f F --jc-sweep --corner slow` writes beside the 60 GHz one (77 GHz goes to `build/device/npn13G2_slow_100C_77GHz/`). Every row of the table records its frequency in `f_hz`, and a table made at any other frequency, or one without that column, stops the command with a line that names the `erinf device` command to run. The sizing never starts `erinf device` itself.

The S22 band follows F. By default it keeps the specification's shares of 60 GHz, so it runs from 0.95 F to 1.1 F (73.15 to 84.7 GHz at 77 GHz), and `--s22-band LOW:HIGH` in Hz sets another. Its points are at most 0.25 GHz apart. A band must lie inside 1 to 110 GHz, where the lines' ladders are fitted, so above 100 GHz the band must be given with `--s22-band`. The stability grid keeps its top of 110 GHz at every F for the same reason. The top of sp_high is this design's fmax, and it stays 500 GHz at every F until the devices are characterised again. The ladders' shunt loss stays fitted at 60 GHz, because a netlist carries no design frequency, and at 77 GHz it is 0.8% above the line model's. The specification's limits are the same at every frequency.

## Run time

`erinf size` took a median of 19.3 s of wall time (88.7 s of CPU) over five runs on the 8-core machine, timed as a whole process after one warm-up (2026-12-22), against 4.1 s before this work. Most of it is the verify step, which ran 38 ngspice jobs then (sp as drawn and doubled, the supply, the DC blocks' loss and each measure's cost at the corners, dc and the noise bench). The margin run above the band adds four sp_high runs, and the measures' prices at fast one each on sp_high. On this design, with its five measures, the command took a median of 25.9 s of wall time (24.4 to 31.2 s) and 132 s of CPU over three runs on the 8-core machine, timed as a whole process after one warm-up (2026-12-22). The stage sweeps take under a second and the refinement about 5 s.
