# CCII conducting at rest at 105 C

With the whole loop closed at DC (`signoff sim signoff/hot.toml dnl` on commit 56ab1ef, drawn core), the output at code 0 read 10.3 uA with fast devices at 1.32 V and 105 C and 2.3 uA with typical devices, and the step from code 3 to code 4 was reversed at both. Over the 20 samples at tt the DNL reached 1.27 LSB.

The CCII was not idle inside its window. The CCII alone from its schematic (IB 2 uA, VIN held, PG at VDDA - 0.4 V, scratch DC sweeps of benches/ccii.sp on commit 56ab1ef) drew up to 5.0 uA at VIN and 3.3 uA at PG for VIN between VDDA - 0.24 V and VDDA - 0.18 V at the 105 C corners, and 157 nA at VDDA - 0.18 V even at tt. At ff 1.32 V 105 C at the window centre the rectifier diode MUD carried 1.9 nA, MHC 30.5 nA and MXH 783 nA. The rectifier diodes sit at a few tens of mV of VSG inside the window, and the 0.13 um copies multiply that current by about 400 with DIBL. MPL, on the rectifier node GL itself, carried 140 nA with GL 38 mV below VDDA, because GL is held only by MLP2 in triode.

Two kit facts set the fix. At VGS = 0 and 105 C (ff, 1.32 V) an sg13_lv NMOS leaks 0.4 nA per square at L = 0.13 um, but 12 nA at 0.5 um and 47 nA at 2 um, so longer NMOS channels leak more. A PMOS leaks 1.0 nA per square at 0.13 um and 0.3 nA from 0.3 um up. Near its threshold a rectifier node such as GL is soft by tens of mV at any sizing, so no device on GL can stay off over the whole window.

Fix (commit dc254b7):

- Every mirror node fed by a rectifier copy has a bleed from IB (NDU, NDZ, NDL, and NDZB and NDLB of the boost paths), and PDU and PDL have PMOS bleeds from a 130 nA reference. An output device stays at VGS = 0 until the copy exceeds its bleed.
- MPL stays on GL, because its single node turns off fast, but reaches VDDA only through the switch MSL. NDL closes MSL through MXL and PDL once it has passed its bleed. MSD gives MLD the same source drop as MPL.
- The NMOS outputs keep L = 0.13 um with few squares (MXH is ten 0.3 um fingers). The boost copies have diodes of their own, three short fingers in series, so that only seven units face Z. MZU and MPDU are at L = 0.3 um.
- MLP2 is 1.2 x MLP1 and MUP2 1.05 x MUP1, which place the rectifiers' start a few mV below VL and about 3 mV inside VH at tt.

Three versions failed on the way:

- X-low through a mirror chain (GL to NDL to PDL, with MPL on PDL) met the idle targets, but the DAC cycled between the window edges after the fall from code 255 (VIN from 0.78 V to 1.2 V, `signoff sim signoff/dac.toml step --corner tt --schematic` on a scratch copy), because MPL turned off only when PDL had recharged.
- With MUP2 at 1.3 x MUP1 the upper half started outside VH. At code 0 nothing but the CCII sinks the residual current of M20, so VIN rests at that start, here 2 mV above VH, and the step bench printed no start-up time.
- In the first draw the VIN rails ran beside NDU (9.7 fF) and NDZ (8.0 fF). Their rise pushed VIN up as the upper half started, so it snapped at code 0 and the step bench's hold ripple reached 1.95 LSB. The rails were reordered.

Figures after the fix (commit dc254b7):

| Check | Before | After |
|---|---|---|
| CCII alone, worst current at VIN, VDDA - 0.24 V to VDDA - 0.18 V, eight corners, every BETA (schematic) | 5.0 uA | 14.3 nA |
| Same at PG (schematic) | 3.3 uA | 12.9 nA |
| Same, extracted | | 13.1 nA at VIN, 12.8 nA at PG |
| 20 mismatch samples at tt, VDDA - 0.235 V to VDDA - 0.185 V (schematic) | 1.74 uA | 0.03 nA |
| Same, extracted | | 0.05 nA |
| ccii bench idle row, worst of the four corners (extracted) | 16.6 nA | 0.49 nA |
| Step bench at tt: settle, hold ripple, start-up (extracted) | 684 ns, 0.214 LSB, 57 ns | 559 ns, 0.086 LSB, 658 ns |

The sweeps are scratch DC sweeps of benches/ccii.sp at the four locked corners and the four corners of signoff/hot.toml. The worst point is tt at 1.32 V and 105 C, 10 mV inside VH. The mismatch margin at the upper edge is small: with the draw of an earlier layout, one of the 20 extracted samples drew 5.1 uA at VDDA - 0.185 V, because its string current was 8 % high and put VH at VDDA - 0.177 V.

At code 0 VIN now creeps up at about 2 mV/us until the upper half takes M20's residual current, and the start-up time grew from 57 ns to 658 ns. With fast devices at 105 C the whole loop still reads 8.5 uA (1.32 V) and 3.1 uA (1.08 V) at code 0 (`signoff sim signoff/hot.toml dnl` on commit dc254b7). There the gate amplifier holds VIN above the upper half's start, so the CCII conveys rather than leaks.

Two checks got worse and are not mended:

- The ccii_active bench no longer finds its operating points. At every code at tt, Newton, gmin and source stepping fail and the transient start stops with a time step too small, so no margin is printed (`signoff sim signoff/dac.toml ccii_active --corner tt -j 2` on commit dc254b7). Before the fix the bench gave 52.7 deg and 35.3 deg at code 63 and 30.1 deg and 35.1 deg at code 255. Copies of the deck converge with the old CCII and with the mirror-chain version above, and fail with MPL on GL behind its switch even when MSL is held closed and MSD and PDL are removed, so the cause lies in the lower half but is not traced further.
- Over the 20 samples at tt the whole-loop DNL reaches 1.43 LSB in sample 20 (1.27 LSB before), and 2 samples miss the 0.5 LSB row (1 before) (`signoff sim signoff/dac.toml dnl --corner tt -j 2` on commit dc254b7). In sample 20 VIN rests at VDDA - 0.182 V at every low code, where the gate amplifier's offset holds it against the CCII's upper half.

Both were mended afterwards. The gate amplifier's offset integrator holds VIN at VREF at every code, and the DNL over the 20 samples is now 0.111 LSB at worst (failure note gate-amp-dc-gain). The ccii_active deck had forced ngspice's fixed source stepping of 5000 steps (`itl6`), which this CCII defeats. With the adaptive gmin and source stepping and the transient fallback cut to 2 ns, every point finds its DC point again, and the deck refuses any state whose conveyed current misses the servo's target by more than a quarter (`signoff sim signoff/dac.toml ccii_active --corner tt -j 2` with the deck changed, on commit 2657470).
