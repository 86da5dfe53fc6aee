from wrdata import check_rails, check_settled, check_sweep, design_vref, off_design, read_table

temperatures, vref, vdd, va, vb, ve2, vtop = read_table(
    "temp.txt", ["temperature", "vref", "vdd", "va", "vb", "ve2", "vtop"])
check_sweep(temperatures, -40.0, 125.0, 5.0)
check_rails(vdd, {"vref": vref, "va": va, "vb": vb, "ve2": ve2, "vtop": vtop})

# box method over the fixed 165 C span
points = list(vref)

# A core off its designed value is refused with a figure that fails the row,
# not with an exit, because signoff counts a post without a figure as an error
# and the pnp_ratio_one fault must fail tempco. Taking the designed value in as
# one more point puts the figure above 280 ppm/C whenever vref is 5 % off.
refused = off_design(vref)
if refused:
    print(f"temp.py: {refused}; the designed value is taken in as one more point")
    points.append(design_vref())
else:
    # a core off its value is refused whether or not it settled, as the dead core never does
    check_settled("temp_settling.txt", "temperature", temperatures, "C")

mean = sum(points) / len(points)
tc_ppm = (max(points) - min(points)) / mean / 165.0 * 1e6
print(f"tc_ppm = {tc_ppm:.8g}")

# the box figure is the same for a curve and its mirror image, so the signed swing goes beside it
vref_swing = (vref[-1] - vref[0]) * 1e3
print(f"vref_swing = {vref_swing:.8g}")
