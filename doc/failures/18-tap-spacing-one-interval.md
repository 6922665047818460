# Tap spacing read from one crossing interval

## Seen
The tap bench's spacing was the mean delay from each rising crossing of I to the next crossing of Q, less 90
degrees. A Q line at 51.9% duty reads 0.000 degrees there while Q falling comes 6.84 degrees late, and Q leading I
by 88 degrees reads the same 2 degrees as Q lagging by 92, because the next Q crossing after I rising may be of
either polarity.

## Cause
One of the four crossing intervals of a quadrature pair was measured, and the polarity of the Q crossing was not
checked.

## Fix
The bench measures the four mean intervals, I rising to Q rising, Q rising to I falling, I falling to Q falling
and Q falling to I rising, each as its error from 90 degrees, positive where the Q crossing comes late. The
spacing figures are the error farthest from zero, with its sign, and `shift_deg` is the largest change of one
interval's error between helper off and on. A swapped order reads about 180 degrees.

## Shown by
Unit tests with known interval sets whose worst is positive in one and negative in another, a skewed Q duty (6.84
degrees) and a leading Q (182 degrees). tap at typ (schematic): interval errors -0.048, -0.047, -0.049 and -0.050
degrees with the helper on, -0.056, -0.056, -0.058 and -0.058 with it off; `spacing_on_deg = -0.0504`,
`spacing_off_deg = -0.0581`, `shift_deg = 0.0089`, 40.2 s of CPU. At ss and ff the helper-on spacing is -0.076
and -0.030 degrees, helper off -0.100 and -0.036, the shift 0.024 and 0.008.
