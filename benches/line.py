from wrdata import check_design, check_rails, check_settled, check_sweep, read_table

supplies, vref, vdd, va, vb, ve2, vtop = read_table(
    "line.txt", ["supply", "vref", "vdd", "va", "vb", "ve2", "vtop"])
check_sweep(supplies, 1.62, 1.98, 0.04)
check_rails(vdd, {"vref": vref, "va": va, "vb": vb, "ve2": ve2, "vtop": vtop})
check_design(vref)

check_settled("line_settling.txt", "supply", supplies, "V")

line_sens = (max(vref) - min(vref)) / 0.36 * 1e3
print(f"line_sens = {line_sens:.8g}")
