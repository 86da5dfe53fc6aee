from wrdata import check_sweep, fail, read_table

supplies, vref = read_table("line.txt", ["v-sweep", "v(vref)"])
check_sweep(supplies, 1.62, 1.98, 0.02)
if min(vref) <= 0:
    fail(f"vref falls to {min(vref):g} V")

line_sens = (max(vref) - min(vref)) / 0.36 * 1e3
print(f"line_sens = {line_sens:.8g}")
