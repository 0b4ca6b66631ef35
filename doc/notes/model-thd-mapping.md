# THD to alpha at -25 dB

The unit test of the THD mapping first failed at -25 dB. A sine of peak A through Vout = Vin - alpha*Vin^3 has a THD of (alpha*A^2/4)/(1 - 3*alpha*A^2/4), so alpha*A^2 = 4T/(1 + 3T) for a THD ratio T. At -25 dB this gives 0.19247, which rounds to 0.192, while the design review quotes 0.193.

We kept the formula and hold the quoted 0.193 to one unit of its last digit, beside a four-digit check of 0.19247. The -20 dB value is 0.3077 (quoted as 0.308), which puts a model run at alpha*A^2 = 0.308 at -19.99 dB.
