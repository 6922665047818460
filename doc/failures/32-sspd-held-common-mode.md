# 32: sspd held common mode above 0.7 V

**Seen.** In the first cut of sspd, re-biased to VDD/2 = 0.6 V, an exploratory deck with refbuf at typ held the
outputs at a common mode of 0.71 V (VA_P 0.75 V), outside the 0.5-0.7 V window for gmpump.

**Cause.** The p half of each transmission gate turns off last (its gate comes from the local inverter, about 10 ps
after CKS0). Its channel charge and overlap feed-through land on the 15 fF hold node and raise both sides alike,
by about 0.1 V.

**Fix.** The re-bias divider is 70 kohm over 50 kohm (0.5 V), so the held common mode is about 0.58 V at typ.

**Shown by.** The same deck after the change (held VA_P 0.58 V at typ). The held common mode at ss and ff has not
been measured separately yet.
