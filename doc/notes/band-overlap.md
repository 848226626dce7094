# Band overlap

The oscillator bench measures the overlap of adjacent bands over the lock points that the controller accepts, 0.6 V to 1.2 V scaled by VDD/1.8, because a frequency outside every band's accepted span cannot be locked. The overlap is given as a share of the narrower band, and the specification's limit is 10% at every corner. A band's span over that window must therefore exceed the step to its neighbour by a margin, which needs a Kvco/f near 0.37 per volt everywhere together with bank steps of at most 17%. Each attempt below is schematic.

## Attempt 1: the first ring

At tt and ff_cold the smallest overlap was 34.7% and 55.3%. At ss_hot three pairs left gaps (618 to 626 MHz between bands 3 and 4, 815 to 829 MHz between bands 5 and 6, 953 to 969 MHz between bands 6 and 7), so band_overlap read -13.3% (signoff run of the oscillator bench). Kvco/f fell from about 0.40 per volt at tt to 0.24 at ss_hot, so a band spanned only about 15% while the bank steps reached 17.1%. The ring's current followed the V-to-I's threshold and, for its vctrl share, the resistor, while its fixed share came from a beta multiplier, so the two shares moved apart over the corners. At the crossed corners the span ran from 8% to 55% of a band and the range failed as well.

## Attempt 2: amplifier V-to-I, current range, first bank

The ring current was rebuilt as vctrl + V_fix over resistors of one type: an amplifier forces vctrl across one res_high_po resistor and a second forces a ratiometric reference across another, so the resistor's spread cancels in Kvco/f. A 2-bit range of the copied current (steps of 1.375, 1.36 and 1.4) and a bank of 4 um fixed plus 2.34, 3.5 and 5.22 um squares completed it. Local runs of the oscillator bench with the divider taken out of its deck gave an overlap of 50.0% at tt, 44.5% at ss_hot and 52.9% at ff_cold, and 44.8% to 53.5% at the four crossings, with Kvco/f from 0.35 to 0.44 per volt and bank steps of at most 14.8%. The V-to-I was kept. The bank was changed because its ratio of 1.82 left ss, 1.71 V, -40 C with high passives in range 3 at 1167 MHz, with no room for the layout's slowdown.

## Attempt 3: smaller fixed capacitor, larger bank ratio, shorter copies

The fixed capacitor was cut to 2 um and the bank weights raised (2.36, 3.46 and 5.07 um) for a ratio of 2.1 at tt, and the pass device and its copies were shortened to 0.5 um to settle faster. The same local runs gave overlaps of 40.9% at ss_hot and 59.9% at ff_cold, but band 0 at ff_cold reached 633 MHz in range 0, above the 600 MHz of the range row, and the step between bands 7 and 6 reached 17.5% at ss_hot. Channel-length modulation between the pass device and its copies made the current superlinear, and Kvco/f rose to 0.44 to 0.53 per volt. With 1 um devices instead, the step still reached 18.9% at ff, -40 C, 1.89 V with high passives, where the fast ring follows the capacitance fully while the MIM is high, and the local slope reached 1.16 of the chord at ff, 125 C, 1.71 V. The attempt was dropped.

## Attempt 4: lengthened copies and a trimmed bank

The pass device and its copies were lengthened to 1.5 um, the fixed share was raised by about 10% to bring Kvco/f back towards 0.37 per volt, and the bank was trimmed to 2.15, 3.2 and 4.7 um squares over the 2 um fixed capacitor. The PMOS starving current was set to 0.84 of the NMOS current to centre the duty cycle, the standby hold was added, and the starving mirrors were then made 8% stronger so that the slow crossings keep a range in hand. The oscillator bench, with its divider load, gives these figures (signoff sim at the three corners):

| corner | range | smallest overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 |
|---|---|---|---|---|
| tt | 0 | 40.6% | 15.6% | 0.354 to 0.396 per volt |
| ss_hot | 1 | 31.6% | 15.2% | 0.326 to 0.379 per volt |
| ff_cold | 0 | 41.3% | 16.4% | 0.356 to 0.397 per volt |

The band_overlap row is met at the three corners and at the four crossings (36.0% or more there), which the crossings document lists. One plan target is still missed there: the step between bands 5 and 6 reaches 17.9% at ff, -40 C, 1.89 V with high passives. Two smaller banks were tried. With 2.1, 3.17 and 4.71 um squares that step stayed at 18.2%, while the step between bands 3 and 4 at ff_cold rose to 17.6% and band 0 at ff_cold reached 585 MHz. With 2.15, 3.2 and 4.75 um it was 17.9%, with 17.5% at ff_cold. The present bank keeps the three sign-off corners at 16.4% or less. The lowest Kvco/f, 0.32 per volt at ss, 125 C, 1.71 V with low passives, still gives band spans of 20 to 24% over the window and an overlap of 36%.

## Attempt 5: quieter starving bias

The noise redesign in the ring phase-noise note changed the starving mirror and the V-to-I's copies but left the bank alone. The fixed share was raised until Kvco/f at tt came back near its former value. The oscillator bench gives these figures (signoff sim at the three corners, schematic):

| corner | range | smallest overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 |
|---|---|---|---|---|
| tt | 0 | 42.5% | 15.0% | 0.361 to 0.389 per volt |
| ss_hot | 1 | 28.9% | 15.1% | 0.312 to 0.364 per volt |
| ff_cold | 0 | 42.4% | 15.5% | 0.356 to 0.380 per volt |

The band_overlap row holds at the three corners and at the four crossings (29.1% or more there). The step that missed the plan's 17% at ff, -40 C, 1.89 V with high passives is 16.4% now, because that corner now runs in range 1 and no longer at the bottom of range 0. The largest step at any of the seven corners is 16.4%. The overlap at ss_hot fell from 31.6% to 28.9% with its lower Kvco/f.

