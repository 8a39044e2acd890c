# Divide-by-two miscounting above 2.7 GHz at the slow cold crossing

## Symptom

Driven by a 3.0 GHz differential sine of 0.3 V a side through the CML buffer, the divide-by-two lost edges at slow process, -40 C and 1.71 V, and the mean period of its output was 1.25 ns instead of 0.667 ns. It divided correctly at 2.7 GHz there, and at 3.2 GHz at the slow corner (125 C), so only the margin above the bank's top was lost.

## Cause

The clock driver ahead of the flip-flop had a PMOS of twice the NMOS width, which does not make up for the weaker PMOS at the slow cold crossing while it drives the four clocked gates. The internal clock was high for only 41 % of the period. The second and third stages of the flip-flop evaluate while the clock is high, and at 3.0 GHz the 133 ps left was too short for them.

## Fix

The clock driver PMOS was widened from 2 um to 3 um. The internal clock is then high for 47 to 55 % of the period over the corners, and the divider counts correctly up to 3.4 GHz at the slow cold crossing and 3.8 GHz at the slow corner. The output duty cycle is unchanged (50.5 to 51 %).
