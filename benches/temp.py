from wrdata import check_sweep, fail, read_table

temperatures, vref = read_table("temp.txt", ["temp-sweep", "v(vref)"])
check_sweep(temperatures, -40.0, 125.0, 5.0)
if min(vref) <= 0:
    fail(f"vref falls to {min(vref):g} V")

# box method over the fixed 165 C span
mean = sum(vref) / len(vref)
tc_ppm = (max(vref) - min(vref)) / mean / 165.0 * 1e6
print(f"tc_ppm = {tc_ppm:.8g}")
