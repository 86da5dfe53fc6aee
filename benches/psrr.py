import math

from wrdata import check_operating_point, fail, read_table, spot_row

check_operating_point()
frequency, vref_re, vref_im, vdd_re, vdd_im = read_table(
    "psrr.txt", ["frequency", "vref_re", "vref_im", "vdd_re", "vdd_im"])
row = spot_row(frequency, 1e3)

vref = abs(complex(vref_re[row], vref_im[row]))
vdd = abs(complex(vdd_re[row], vdd_im[row]))
if vdd == 0 or vref == 0:
    fail(f"no transfer at 1 kHz (vref {vref:g}, vdd {vdd:g})")
psrr_1k = -20 * math.log10(vref / vdd)
print(f"psrr_1k = {psrr_1k:.8g}")
