# Layout of the drawn cells

The mirror, its trim DAC, the regulated-cascode pair, the gate amplifier and the CCII are drawn as five leaf cells, each by a short Magic Tcl script beside its schematic (`xschem/CELL_layout.tcl`). The scripts place the kit's own MOS, rppd and cap_cmim generators from the Magic tech of the PDK and paint every wire, via, tie and label by hand. `xschem/layout_common.tcl` holds the few procedures that they share (rectangles, vias, tie strips, port labels, the placing of a generated device by the centre of its diffusion, and the rows, resistor chains and Metal3 spine of the gate amplifier and the CCII). `make layout` runs the scripts and writes `build/layout/CELL.gds`, with the Magic views in `build/layout/CELL/`. Magic leaves the EXTBlock layer (111/0) out of the rppd it writes, so `tools/add_extblock.py` draws it into the GDS over each resistor's poly, 0.18 um wider on every side, as the Magic tech's own output rule would.

Every device keeps the orientation of its neighbours, and every matched row is closed by a dummy at each end whose gate, source and drain sit on the supply of its well or substrate. A P+ substrate ring on VSSA surrounds each cell, and an N+ ring on VDDA runs round the inside edge of its N-well.

## Mirror

M20 and M21 are made of one kind of finger, 6u/0.6u with a single gate, in one row of 19 places between two dummies. M20 takes places 2, 7, 11 and 16, which are symmetric about place 9, so the two devices share one centroid along the row and a linear gradient moves both alike. Every finger has its own diffusion island and its drain on the left. The gates are joined by a Metal1 bar along the top of the row. Below the row, Metal2 rails carry X, VIN and VDDA. The VDDA rail is 1.5 um wide and joins the well ring at both ends, so the drop along the sources stays symmetric about the centroid.

The 31 unit trim fingers (0.33u/0.6u) and the half-step finger MTH (0.17u/0.6u) stand in a second row directly above the first, in the same N-well and at the same 1.6 um pitch. They keep the drain on the left, but their gate contacts are at the bottom, facing the mirror's bar. A second PG bar runs under them and is joined to the first by five short stubs. The row has 35 places centred on place 9 of the mirror row:

- unit 0 takes the centre place,
- unit 2j-1 takes the place j to the right of it and unit 2j the place j to the left (j = 1 to 15),
- MTH takes place 16 on the right, and a dummy takes place 16 on the left to balance it,
- a dummy closes each end (place 17 on both sides).

The logic adds the units in the order 0, 1, 2, and so on, so at every odd code the units that are on are centred on the mirror's centroid. A linear gradient along the row gives unit 2j-1 an error proportional to j and unit 2j the opposite one, so the error of the group never exceeds that of a single unit instead of building up over the codes. The trim row sits 4.2 um above the centre of the mirror row, so a gradient across the rows is not cancelled.

Each unit has its drain on a Metal2 line of its own that runs straight up across both rings to a port at the top edge (FD0 to FD30 and FDH, 1.6 um apart). The sources go up on Metal1 to the N+ ring. MTH has its gate contact 0.06 um further from the gate than the generator draws it, because the bar runs under its source and drain contacts and the default leaves their Metal1 too close to it (failure note `mirror-half-step-contact`).

The trim row is 22.4 um wider than the mirror row, so the well has an empty corner of about 11 um × 9 um on either side of the mirror row. The cell is 60.2 um × 15.3 um. Extracted wiring from `signoff run signoff/core.toml -j 2` on commit 2e3fd87 (extracted netlist of the mirror, junctions excluded) is 27.5 fF on PG, 24.9 fF on X and 13.1 fF on VIN. Each FD line carries 0.45 fF to 0.51 fF. With the binary fingers in the trim DAC (Results below), the two cells put 19.1 fF and 14.5 fF on PG. The step bench (`signoff sim signoff/dac.toml step --corner tt` on the same commit, every drawn cell extracted) gives C(PG) of 0.214 pF at code 1 and 0.621 pF at code 255, and a settling time of 684 ns on the falling edge (184 ns rising).

![mirror layout](mirror_layout.png)

## Trim DAC

The trim DAC holds only the drain switches, 64 single-finger PMOS of 0.5u/0.13u in one N-well on VDDA. They stand in 32 columns at a 1.2 um pitch, with MXk above MDk in column k and MXH over MDH in the last column. Both switches of a column have their finger side on the left contact. These two contacts are joined on Metal1 straight across the X and DUMP rails, and the line rises from the middle on Metal3 to its FD port at the top edge. The right contacts of the upper row drop to X and those of the lower row rise to DUMP. Both rails are Metal2 between the rows and run across the whole cell, with their ports at the left edge. Every gate runs on Metal2 to a port of its own at the nearer edge, TN0 to TN30 and HN at the top and TP0 to TP30 and HP at the bottom.

The cell is 43.4 um × 10.6 um. Extracted wiring from the same run is 17.8 fF on X and 16.3 fF on DUMP, 1.5 fF to 1.75 fF on each FD line and about 0.6 fF on each gate line.

![trim DAC layout](trim_dac_layout.png)

## Cascode

M23O and M23S are made of 16 units of two 4u/0.25u fingers each, in ABBA order (O S S O, four times) between two dummy units, so both share one centroid. Each unit has its drain in the middle and its two sources on X. The gates of each device are joined by a Metal2 bar above the row (GO and GS), and X, OUT and SUM run below it. The six gate-steering switches sit to the right of the row, the four PMOS inside the N-well and the two NMOS beyond it, next to the substrate ring.

![cascode layout](cascode_layout.png)

## Gate amplifier

Every device of the gate amplifier stands in a row of one kind of device. A row is built from the bottom up as a tie strip, the source and drain rails on Metal2, the devices, and the gate rails on Metal2 above them. Contacts on the tie's own net go straight down to the strip. Every net that leaves a row runs on its own vertical Metal3 trunk in a spine along the right edge, where the rails drop onto it with a via.

The 1u/4u NMOS on IB and NB3 are all one unit, 110 of them, in rows that end together next to the spine. Four bias rows of eight hold MB, MR and MPS, each row symmetric about its centre with MB in four places. Five tail rows hold MT3. The lowest has thirteen places with the one unit of the boost diode MD3 in the middle, so MD3 sits inside the 51 units that copy it, and the one above has thirteen units of MT3. The next two have twelve places, with MT2 at the right-hand end, and the top one thirteen, with MT2, the two units of MT1 and the two of MT0 at the right-hand end next to the five BETA switches. MT2 shares NB3 with MT3, so the two middle tail rows carry no IB rail and only the top one carries both gates. Every row of units has a dummy at each end.

The replica diode MRD and the three fingers of its copy MRS (0.5u/1u each) stand between two dummies of their own at the left end of the top bias row, in the order MRS MRD MRS MRS. RD and NB3 therefore stay in the bank, below the rows of the loop, and reach the PMOS row on trunks of their own in the spine.

M1 and M2 sit side by side between two dummies, and the NMOS mirror M6 and M7 (1u/0.5u) closes the same row with a dummy of its own at the spine end. Above them, in one N-well on VDDA, MPD takes the middle of the twelve MPB fingers, and M3, M4, M3B and M5 stand between two dummies directly over the pair. The boost source MBP (0.5u/1u, a quarter of MPD) and the M20 replica MRP (0.5u/0.6u) close the same row on the left, where PBG and PG already have rails. MRP has the drain on the left like the M20 fingers, and its gate rail on PG runs above the row to the spine. MPF (four 10u fingers) has an N-well of its own tied to PG, its source, and its gate on VI. RR is eight 37.875 um segments (303 um) at the left edge and RZ two 38 um segments of the 0.5 um rppd beside the spine, joined in series at alternate ends so that their terminals face the rows. The series segments are merged by LVS into the schematic's single resistors. CI is two 20 um × 25 um plates side by side, whose top plates (VC) are joined on TopMetal1 and bottom plates (VSSA) on Metal5, each with its via stack 2.5 um clear of the MIM.

The loop's low-current nodes set the floorplan. D1, D2, D3, VI and TAIL carry the poles of the gate loop (D1, VI, VS and TAIL before the symmetric first stage), and at code 255 one femtofarad on D1 costs about a degree of phase margin. A first draw, with MNB spread over the bias rows and RZ at the far end of the resistor block, put 112 fF of wiring on VS, 48 fF on VI and 25 fF on D1, and the margin at code 255 fell to 18.5 deg (failure note `gate-amp-layout-wiring`). The present draw gives D1 a short trunk of its own beside the pair, puts RZ beside the spine, gives MNB its own rows and spaces the rails of these rows 1.2 um to 1.6 um apart.

The boost devices add two rails below the PMOS row and one above it, which makes the D1, VI and VS trunks 2.4 um to 3.6 um longer. Against the draw before them, the extracted wiring went from 3.4 fF to 3.6 fF on D1, 9.8 fF to 10.2 fF on VI and 22.8 fF to 23.3 fF on VS, while TAIL stayed at 12.3 fF and PG rose from 25.1 fF to 30.7 fF (extracted netlists of the gate bench at tt, code 255). The figures are the extracted capacitance of each net to every other net, junctions excluded.

The narrower replica, the two extra MRS fingers and MT2 on NB3 leave the loop nodes where they were. The extracted netlist of `signoff run signoff/core.toml -j 2` on the commit that made these changes gives 3.6 fF on D1, 10.2 fF on VI, 23.3 fF on VS, 12.3 fF on TAIL and 30.6 fF on PG. NB3 carries 172 fF and RD 50 fF.

The symmetric first stage (commit 8d12d7d) removes VS and the two MNB rows, and adds D2 and D3. Its extracted netlist (`signoff run signoff/core.toml` on that commit) gives 3.6 fF on D1, 8.0 fF on D2, 8.0 fF on D3, 12.8 fF on VI, 16.0 fF on TAIL, 34.6 fF on PG and 16.5 fF on VC, with NB3 at 168 fF and RD at 53 fF. The spine moved 3 um to the right to make room for the two new devices of each row.

The offset integrator (commit d35185c) adds MC1 and MC2 to the pair row on VIN's rail. The rest of its transconductor stands in rows above the resistor block, so VI's trunk keeps its length. MCT and MCF take a new bank row, and RC and CA form an integrator block of their own at the top of the cell, with CA as two 20 um × 25 um plates beside RC.

![gate amplifier layout](gate_amp_layout.png)

The cell is 109.1 um × 243.1 um (26,515 um²), measured from `build/layout/gate_amp.gds` of `make layout` on commit 2657470. The integrator block takes most of the height that it added. The resistor block and the rows above the bank leave much of the left half empty, so the area can still shrink.

## CCII

The CCII is built from rows in the same way as the gate amplifier, with a spine of 27 trunks along the right edge and VIN and PG on the trunks nearest the devices. From the bottom up the rows are:

- the bias bank, nine 2u/2u units on IB in one row (MB2 MB1 MB0 MB2 MB3 MB1 MB0 MB1 MB2), with MB0 symmetric about MB3 in the middle, and to its right the bleeds on IB (MBU, MBZ, MBL, MBZB, MBLB and the 130 nA reference MBN) between dummies,
- the two input pairs, each 8u device drawn as two 4u fingers in A B B A order, with a dummy at both ends and one between the pairs,
- one N-well on VDDA with two PMOS rows. The lower holds the loads (two fingers each, A B B A, with MLP2 and MUP2 at 3.6 um and 3.15 um against 3 um), the PDU mirror (MPDU and MZU, two 3u/0.3u fingers each, A B B A), the switch MSL (two 4u/0.3u fingers) with its replica MSD, and the PMOS bleeds MBPU and MBPL around their diode MBP. The upper holds the copies of GL and GU: MLD in the middle of MPL (two devices of 28 fingers of 0.5u/0.13u), MPLB and MPLBB, and MUD in the middle of MZC, MHC and MZCB (0.8 um fingers),
- the NMOS mirrors, each diode (MDL, MDLB, MDU, MDZ, MDZB) at the head of the devices that copy it, with MLL and MLU beside them. The boost diodes MDLB and MDZB are three 0.3 um fingers in series, whose inner contacts carry only a strap of minimum area (the net "-" of the row procedure),
- the BETA switches MZLS1, MZLS2, MCUS1 and MCUS2, one 1u finger each.

Every group of fingers has a dummy at each end. RH is six segments of 40.27 um and RL four of 37.795 um. Each segment adds the resistance of its two heads (about 140 ohm at tt), so the segments are 0.6 % shorter than an even split of 243 um and 152 um, which keeps the window where the schematic puts it. An even split moved VL 1.4 mV lower and cost 1.5 uA of the current conveyed below the window. CH and CL (10 um x 10 um) have their top plates on VDDA in TopMetal1 and their bottom plates on Metal5, with the via stacks 3.1 um from the MIM as in the gate amplifier.

VIN's rails run next to quiet nets only (SD, the tie strips and NU2). In a first draw they ran beside NDU and NDZ, whose rise as the upper half starts pushed VIN up through 9.7 fF and 8.0 fF, so the upper half snapped at code 0 (failure note `ccii-hot-leakage`). In the extracted netlist of the ccii bench at tt on commit dc254b7 the wiring is 152 fF on VIN, of which 84 fF is to SL (MPL's source fingers interleave with its drains), 66 fF on PG, 55 fF on GL and 43 fF on GU. The bleed nodes carry 79 fF (NDL) to 104 fF (NDLB), most of it on the trunks that join the bias bank to the mirror and copy rows.

![CCII layout](ccii_layout.png)

The cell is 119.0 um x 138.1 um (16,449 um²), and the drawn cell matches its schematic (67 devices and 7 ports in netgen's count, `signoff run signoff/core.toml` on commit dc254b7, which ended with SIGNOFF PASS).

From `signoff sim signoff/dac.toml ccii --corner tt` on commit dc254b7, once as the configuration stands and once with `--schematic`:

| Figure | Row | Extracted | Schematic |
|---|---|---|---|
| Current into VIN, 40 mV below the window | at least 32 uA | 41.93 uA | 41.65 uA |
| Current out of VIN, 40 mV above the window | at least 32 uA | 60.29 uA | 60.29 uA |
| Current at VIN, window centre | at most 20 nA | 0.008 nA | 0.009 nA |
| Current at PG, window centre | | 0.007 nA | 0.007 nA |
| Gain to PG, BETA0 set, above the window | | -0.1770 | -0.1770 |
| Gain to PG, BETA0 set, below the window | | 0.3035 | 0.3058 |
| Supply current, idle | at most 10 uA | 8.75 uA | 8.75 uA |

The schematic draws the pairs as two 4u devices, as the layout does, so both give the same current above the window (failure note `ccii-pair-fingers`).

## Kit rules

- LU.b. The only N+ diffusion outside a well in the first three cells is in the two NMOS switches of the cascode, which lie within 1 um of the substrate ring. In the gate amplifier and the CCII every NMOS row has its own P+ tie strip on VSSA directly below its rails, and every PMOS row its own N+ strip. The kit's deck checks the rule in every cell.
- Wide metal. The wide line is the mirror's VDDA rail on Metal2 (1.5 um). Every Metal2 rail keeps at least 0.3 um to its neighbours, above the 0.24 um that M2.e asks beside a line wider than 0.39 um. Metal1 is at most 0.3 um wide, except for the short straps over the gate pads of the end dummies (about 0.37 um by 1.3 um).
- MIM. Via4 must stay 0.81 um and TopVia1 1.12 um from the MIM area. The stacks of the gate amplifier and the CCII stand 3.1 um away.
- No script of our own measures these rules as well. The kit's deck, run by the drc check of `signoff run signoff/core.toml`, measures both.

## Sign-off

`signoff/core.toml` lists the five cells for DRC, LVS and extraction, with the four corners of the DAC's limits and four rows on the drawn cells alone. Its benches hold VIN and X together below VDDA, feed PG from a diode copy of M20 that gives the array's full scale (31.9 uA) in M20, and stand a replica of M23O in for the OTA at the cascode gate. `signoff/dac.toml` gives each drawn cell its layout, so every bench there simulates the extracted netlists of these five cells and the schematics of the others.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Ratio of M21 to M20 with every trim finger on DUMP (`mirror_ratio`) | 3.7425 to 3.7575 | 3.750 | 3.750 | 3.750 | 3.750 |
| Change of the ratio at trim code 15 between the two window edges (`mirror_edges`) | at most 0.1 % | 0.038 % | 0.027 % | 0.061 % | 0.054 % |
| Rise of X per volt of OUT at 127.5 uA and OUT at 0.70 V (`cascode_saturation`) | at most 0.1 | 0.025 | 0.054 | 0.043 | 0.020 |
| VDDA current of the gate amplifier alone at code 255, 2 uA into IB (`gate_amp_alone_supply`) | at most 25 uA | 20.49 uA | 19.43 uA | 18.58 uA | 21.95 uA |

The gate amplifier's row bench (`benches/gate_amp_alone.sp`) feeds IB from a supply of its own, holds VIN at the window centre and both BETA lines low. It prints the drop of VREF below VDDA without a row: 209.7 mV at tt, 222.7 mV at ss_hot, 215.9 mV at ss_cold and 198.0 mV at ff_cold. The limit of 25 uA is that of the DAC's own `gate_amp_supply` row. The rows are from `signoff run signoff/core.toml` in the CI run of commit 8ad63a2, which ended with SIGNOFF PASS; the gate amplifier's supply includes its offset integrator.

With the first replica (1.5u/0.6u) the supply row was missed at ff_cold, at 25.58 uA extracted and 25.74 uA on the schematic, because with no M20 on PG the open loop leaves PG only 0.5 V below VDDA and MRP carried 3.9 uA there. The schematic now has a replica a third as wide with three MRS. On the commit that made that change the row read 23.29 uA extracted and 23.35 uA on the schematic at ff_cold (failure note `gate-amp-replica-supply`).

The ratio at trim code 15 is printed as `mirror.trim_ratio` without a row. It is 4.009 at tt, 3.987 at ss_hot, 3.983 at ss_cold and 4.057 at ff_cold in the same run, so the narrow trim fingers carry the corner spread of the untrimmed gain. Without the OTA the full-scale current moves by 0.5 LSB (ff_cold) to 1.2 LSB (ss_hot) over the output range in the cascode bench, against 0.05 LSB in the compliance bench with the loop closed.

The planted layout fault (`tests/faults/mirror_extra_finger.patch`) adds place 9 to the list of M20's places in the mirror script, a slip that gives M20 a fifth finger and M21 one fewer. The fault is applied to a copy of the project, which is rebuilt with `make layout`, and LVS must then fail on the mirror. In the run of commit 2e3fd87 it did, with M20 at W = 30 um against 24 um in the schematic and M21 at 84 um against 90 um. A copy of the project with the patch applied by `patch -p1`, rebuilt with `make layout` and checked with `signoff run signoff/core.toml --only lvs`, failed LVS of the mirror with the same figures.

## Planted circuit fault

Every bench of `signoff/dac.toml` simulates the extracted CCII, so a circuit fault in that cell must be planted in its layout script as well as in its schematic. `tests/faults/ccii_crossed_comparator.patch` crosses the inputs of the lower comparator in both, with VL on the two fingers of ML1 and VIN on the two fingers of ML2. The cell stays LVS-clean, as it would for a designer who made the slip in both views. The rectifier MLD then carries the difference current while VIN is above VL, not below it, NDL closes the switch MSL, and the VIN-low half conveys into VIN inside the window. The fault is listed in `signoff/dac.toml` with `make netlists layout` as its build and must fail `spec:ccii_idle`.

The row was checked with `signoff sim signoff/dac.toml ccii --corner CORNER -j 1` on commit dc254b7 and on a copy of it with the patch applied and rebuilt with `make netlists layout`.

| Figure | Row | Corner | Clean | Crossed comparator |
|---|---|---|---|---|
| Current at VIN, window centre (`ccii_idle`) | at most 20 nA | tt | 0.008 nA | 54.4 uA |
| | | ss_hot | 0.49 nA | 37.2 uA |
| | | ss_cold | 0.0002 nA | 46.3 uA |
| | | ff_cold | 0.009 nA | 72.2 uA |
| Supply current, idle (`ccii_supply`) | at most 10 uA | tt | 8.75 uA | 33.8 uA |
| | | ss_hot | 8.29 uA | 23.8 uA |
| | | ss_cold | 7.81 uA | 27.2 uA |
| | | ff_cold | 9.37 uA | 45.3 uA |

In the CI run of commit 4f26e95 the faults check of `signoff run signoff/dac.toml` caught the fault through `ccii_idle` at all four corners (32.6 uA to 51.5 uA against 20 nA).

The supply row catches the fault as well, but `ccii_idle` is the direct figure of the slip. The two conveyance rows cannot serve, because they already miss at ss_hot and ss_cold on the clean design.

## Results

From `signoff run signoff/core.toml -j 2` on a fresh clone of commit 1c6bd9c after `make netlists layout`, with the binary trim fingers still in the trim DAC. The cascode script has not changed since that commit, and the present mirror and trim DAC are described in their own sections. The verdict was SIGNOFF PASS, and a second run in the working clone, where the lock is compared as well, gave the same items. Capacitances are the extracted wiring of each cell to every other net, junctions excluded, summed from the extracted netlists of that run.

| Cell | Size | Area | DRC | LVS | Devices matched |
|---|---|---|---|---|---|
| mirror | 37.8 um × 14.1 um | 536 um² | no violation | match | 2 (21 fingers, 2 of them dummies) |
| trim_dac | 58.6 um × 14.8 um | 875 um² | no violation | match | 18 (34 fingers and 12 switches, 2 dummies) |
| cascode | 48.5 um × 13.2 um | 644 um² | no violation | match | 8 (18 units and 6 switches, 2 dummy units) |

| Net | Extracted wiring | Estimated wire load in the schematic |
|---|---|---|
| PG | 19.1 fF in the mirror, 14.5 fF in the trim DAC | 60 fF for the whole line |
| VIN | 13.0 fF | 20 fF |
| X | 24.8 fF in the mirror, 28.0 fF in the trim DAC, 25.5 fF in the cascode | 20 fF |
| GO, GS | 17.8 fF, 20.1 fF | 15 fF each |
| OUT | 18.5 fF | 30 fF, with the wire to the pad |
| SUM | 17.5 fF | 20 fF |

PG and VIN are inside their estimates, though PG still lacks its runs to the CCII, the gate amplifier and the OTA. X carries 78 fF of wiring against 20 fF, and the separate finger islands add drain junctions as well. The loop bench at tt shows C(X) at 0.45 pF against 0.33 pF on the schematic at code 1 (1.93 pF against 1.80 pF at code 255), and the code-1 phase margin falls from 65.7 deg to 61.4 deg. A mirror row with shared drains and cascode units that share their X sources would take most of the junction part back.

| Check | Time |
|---|---|
| LVS, three cells | 1 s |
| Extraction, three cells | 1 s |
| DRC in the kit's deck, three cells | 12 s |
| Rows, four corners | 10 s |
| Planted layout fault | 2 s |
| Whole configuration, `-j 2` | 15 s |

## Extracted against schematic

Run with `signoff sim signoff/dac.toml BENCH --corner tt -j 1` on commit 1c6bd9c, once as the configuration stands and once with `--schematic`. The run folder's `cells.spice` starts the three drawn cells with "extracted by Magic".

| Bench | Figure | Extracted | Schematic |
|---|---|---|---|
| compliance | full-scale shift, OUT 0.45 V to 0.70 V | 0.052 LSB | 0.138 LSB |
| compliance | VIN at rest | 0.958 V | 0.959 V |
| loop, code 1 | phase margin | 61.4 deg | 65.7 deg |
| loop, code 255 | phase margin | 51.4 deg | 51.6 deg |
| loop, code 1 | C(PG) | 0.393 pF | 0.382 pF |
| loop, code 255 | C(PG) | 1.029 pF | 1.067 pF |
| loop, code 1 | C(X) | 0.450 pF | 0.328 pF |
| loop, code 255 | C(X) | 1.930 pF | 1.799 pF |
| step | settling, worse edge | 1943 ns | 1370 ns |
| step | hold ripple | 2.28 LSB | 0.84 LSB |

The compliance figure follows where VIN comes to rest inside the CCII window. The draw of commit 28cfa23, with wider X rails, left VIN at 0.941 V and gave 0.196 LSB in the same bench.

The step bench no longer records the drain current of M20, because the extracted mirror splits M20 into four devices with new names. Both step runs miss the settling and hold rows by far, as they did before the layout, and the extracted one misses them by more. Its lower C(PG) and higher C(X) move the CCII's rest cycle, so any change to the CCII should be judged on the extracted cells.

## Gate amplifier, extracted against schematic

Run with `signoff sim signoff/dac.toml gate_amp --corner tt -j 1` on the commit that narrows the replica in the layout, once as the configuration stands and once from a copy of it without the gate amplifier's layout key. Only the gate amplifier changes between the two runs. The mirror, trim DAC, cascode and CCII are extracted in both.

| Code | Phase margin, extracted | Phase margin, schematic | Crossover, extracted | Crossover, schematic |
|---|---|---|---|---|
| 1 | 63.2 deg | 65.7 deg | 4.81 MHz | 5.10 MHz |
| 3 | 60.8 deg | 65.2 deg | 11.3 MHz | 12.1 MHz |
| 4 | 59.8 deg | 62.3 deg | 6.56 MHz | 6.65 MHz |
| 15 | 54.5 deg | 58.3 deg | 16.2 MHz | 16.8 MHz |
| 16 | 59.6 deg | 61.8 deg | 6.61 MHz | 6.66 MHz |
| 63 | 52.2 deg | 57.2 deg | 16.7 MHz | 16.9 MHz |
| 64 | 60.5 deg | 64.0 deg | 9.72 MHz | 9.76 MHz |
| 255 | 50.3 deg | 58.5 deg | 19.2 MHz | 19.5 MHz |

At code 255 the extracted run gives C(PG) 0.562 pF against 0.493 pF, a VIN offset of 24.7 mV against 23.7 mV and 21.94 uA of supply in both. The schematic misses the 60 deg margin row at codes 15, 63 and 255, and the extracted cell misses it at codes 4, 15, 16, 63 and 255.

The layout costs 2.1 deg to 8.2 deg, most at the fast codes 15, 63 and 255. Almost all of the loss is on the four loop nodes, whose wiring the replica change left as it was. On the commit that added the boost devices, with the extracted wiring of D1, VI, VS and TAIL taken out of the code 255 deck the margin rose from 46.4 deg to 58.8 deg, and taking out one net at a time gave back 3.5 deg (D1), 1.8 deg (VI), 3.4 deg (VS) and 4.3 deg (TAIL). The largest single part on TAIL is 4.0 fF to T1, whose rails run beside it in the top tail row and in the switch row (failure note `gate-amp-layout-wiring`).

### Symmetric first stage

The same comparison on commit 8d12d7d, after the first stage became symmetric: `signoff sim signoff/dac.toml gate_amp --corner tt -j 8` on a copy without the gate amplifier's layout key, against the gate bench of the CI run of the same commit (extracted gate amplifier). The tables above are for the first stage before it.

| Code | Margin, schematic | Margin, extracted | Crossover, schematic | Crossover, extracted |
|---|---|---|---|---|
| 1 | 59.2 deg | 58.9 deg | 4.08 MHz | 4.04 MHz |
| 3 | 67.2 deg | 66.6 deg | 10.3 MHz | 10.1 MHz |
| 4 | 63.6 deg | 62.6 deg | 6.62 MHz | 6.54 MHz |
| 15 | 63.0 deg | 60.8 deg | 16.9 MHz | 16.5 MHz |
| 16 | 62.3 deg | 58.8 deg | 7.78 MHz | 7.62 MHz |
| 63 | 56.4 deg | 50.7 deg | 19.5 MHz | 18.4 MHz |
| 64 | 60.8 deg | 54.3 deg | 11.8 MHz | 11.0 MHz |
| 255 | 56.5 deg | 52.3 deg | 21.3 MHz | 18.7 MHz |

The layout costs 0.3 deg to 6.5 deg, again most at the fast codes of the upper groups.

## Not done yet

- The CCII's spine and long rails put 66 fF on its Z port (named PG in the cell, on the gate amplifier's VC in the core) and 152 fF on VIN, 84 fF of it to MPL's source SL (commit dc254b7). The whole sign-off has since run with the CCII extracted (settling note).
- The mirror and the trim DAC are not yet placed together, so the 32 FD lines between them are not drawn and their wiring is missing from the extracted figures. The trim row is 4.2 um above the mirror row, so a gradient across the rows is not cancelled.
- Only capacitance is extracted. The source drop along the mirror's VDDA rail is therefore not simulated.
