# Band overlap at ss_hot

The oscillator bench measures the overlap of adjacent bands over the lock points that the controller accepts, 0.6 V to 1.2 V scaled by VDD/1.8, because a frequency outside every band's accepted span cannot be locked. At tt and ff_cold the smallest overlap is 34.7% and 55.3%. At ss_hot three pairs leave gaps: 618 to 626 MHz between bands 3 and 4, 815 to 829 MHz between bands 5 and 6, and 953 to 969 MHz between bands 6 and 7, so band_overlap reads -13.3% against its limit of 10%. Over the whole 0.5 V to 1.3 V window the same ss_hot sweep overlaps by 18.5%. No multiple of 50 MHz from 600 MHz to 1000 MHz falls in a gap, so every N still has a band at ss_hot.

Two effects add up. Kvco/f falls from about 0.40 per volt at tt to 0.24 per volt at ss_hot, so a band spans only about 15% over the 0.57 V accepted window there. The bank weights of 11.0 fF fixed and 22.7, 47.8 and 102.2 fF switched give uneven steps (7.6% to 17.3% at tt, up to 17.1% at ss_hot), and the large steps are wider than the span.

The fix is open. A bank with evenly spaced steps needs about 12.5% a step for the present total range, which a 3-bit additive bank cannot give at its fast end (its largest step is 1 + (R - 1)/7 for a total ratio R, 18% for R = 2.28). The options are a higher Kvco at ss_hot in the V-to-I, a smaller total ratio with the range margins of 10.8% at ss_hot and 8.5% at ff_cold cut down, or a fourth bank bit. Each moves the range rows and must be checked at the three corners and at the crossed corners. This is the first recorded attempt at the row (signoff run of the oscillator bench, schematic).
