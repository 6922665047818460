# 251: with R_D of rppd, G_P alone falls 10 % at ss, outside a window of 8 % around typ

## Seen
After failure note 250's change, the gmpump DC deck by hand at the seven crossings, each at its held level, reads
G_P at trim 01 9.8 % and 9.9 % under typ at ss -40 and 125 C, and 7.9 % and 8.0 % over it at ff -40 and 125 C. The
aim was to keep every crossing within 8 % of typ. We tried other pairs in the same deck, each with the rppd length
that puts G_P near 58 uA/V at typ. The span is G_P's range over the seven crossings as a share of its typ value.

| input pair | R_D length | G_P at typ | ss -40 / ss 125 C | ff -40 / ff 125 C | span |
|---|---|---|---|---|---|
| hv 4/0.45 um, well on source (kept) | 32.6 um | 58.05 uA/V | -9.8 / -9.9 % | +7.9 / +8.0 % | 17.9 % |
| hv 2/0.45 um | 26 um | 51.07 uA/V | -9.6 / -10.2 % | +7.8 / +7.2 % | 17.9 % |
| hv 3/0.45 um | 28 um | 56.57 uA/V | -9.9 / -9.9 % | +7.6 / +7.7 % | 17.6 % |
| hv 6/0.45 um | 37 um | 61.12 uA/V | -9.6 / -10.3 % | +8.5 / +7.9 % | 18.8 % |
| hv 8/0.45 um | 44 um | 59.57 uA/V | -9.4 / -10.6 % | +9.0 / +7.9 % | 19.6 % |
| hv 4/0.6 um | 27 um | 56.86 uA/V | -8.9 / -10.5 % | +8.6 / +6.8 % | 19.0 % |
| hv 2/1 um | 2 um | 44.81 uA/V | -6.3 / -11.7 % | +9.6 / +3.5 % | 21.4 % |
| hv 4/0.45 um, well on VREG | 25 um | 57.95 uA/V | -10.6 / -8.5 % | +7.2 / +10.0 % | 20.6 % |

## Cause
Both terms of G_P follow rppd's sheet. R_D is rppd, and the tails carry bgr's PTAT current, set by its R1 of rppd,
so in moderate inversion the pair's 2/gm goes as R1 too. The kit's rppd sheet is 234 / 260 / 286 ohm at bcs / typ /
wcs, so G_P would sit 9 % under typ at ss and 11 % over it at ff on the sheet alone. Against that, the MOS corners
take about 1 % more at ss and give back about 3 % at ff. With rppd's TC, an operating point of one rppd of w=1 um and
l=30 um reads 8.9 % and 12.1 % over typ at ss -40 and 125 C, and 10.7 % and 8.2 % under it at ff -40 and 125 C. No
pair size in the table brings the span under the 16 % that the window allows. Only a term that does not follow rppd could narrow G_P's own spread,
as rhigh did, and it would widen the spread of G_P R_P by as much.

## Fix
None kept. The loop gain takes G_P R_P, which stays close to a ratio of rppd values. With R_P from the model bench's
proportional deck (lpf with the measured P varactor) at each crossing, G_P R_P is 0.4290 at typ and moves from -3.7 %
(ff -40 C) to +1.0 % (ss 125 C) over the seven crossings. The 8 % aim on G_P alone was dropped, since no row reads G_P without R_P.

## Shown by
Hand runs of the gmpump deck and of the proportional deck at the seven crossings on this change (ngspice 45 with the
kit's OSDI models, one thread a run).
