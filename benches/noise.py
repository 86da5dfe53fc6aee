from wrdata import check_operating_point, fail, read_table, spot_row

check_operating_point()
frequency, spectrum = read_table("noise.txt", ["frequency", "onoise_spectrum"])
row = spot_row(frequency, 1e4)

if spectrum[row] <= 0:
    fail(f"output noise of {spectrum[row]:g} V/rtHz at 10 kHz")
vn_10k = spectrum[row] * 1e9
print(f"vn_10k = {vn_10k:.8g}")
