from wrdata import check_rails, check_sweep, fail, read_table

temperatures, vref, vdd, va, vb, ve2, vtop = read_table(
    "temp.txt", ["temperature", "vref", "vdd", "va", "vb", "ve2", "vtop"])
check_sweep(temperatures, -40.0, 125.0, 5.0)
check_rails(vdd, {"vref": vref, "va": va, "vb": vb, "ve2": ve2, "vtop": vtop})
if min(vref) <= 0:
    fail(f"vref falls to {min(vref):g} V")

# box method over the fixed 165 C span
mean = sum(vref) / len(vref)
tc_ppm = (max(vref) - min(vref)) / mean / 165.0 * 1e6
print(f"tc_ppm = {tc_ppm:.8g}")
