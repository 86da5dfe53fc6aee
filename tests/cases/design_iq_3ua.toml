# the design of design/bandgap.toml with targets.pnp_current at 3.0 uA and N = 24 alone, a case of design
# review R31: kaygap size must land on the moved target within its tolerance or miss by a named row
kit = "sky130A"
config = "signoff/bandgap.toml"

[targets]
vref = 0.48               # V at tt, 27 C, from the tap of R4
pnp_current = 3.0e-6      # A in each PNP branch at tt, 27 C
supply_current = 35.0     # uA at every corner and temperature, both resistor views
phase_margin = 55.0       # deg at every corner and temperature
headroom = 0.05           # V, least tail, output and mirror headroom, also at 1.62 V
margin = 0.1              # share of each row's limit that every figure must keep
# the sizing must land within these shares of vref and of the current in each PNP branch at tt, 27 C.
# Vref feeds the supply monitor, whose trip at 1.62 V moves 16 mV for each per cent of vref, a sixth of its
# 100 mV hysteresis; 1 % is also the bound within which the prediction of vref must agree with ngspice.
# Iq sets the PNP shot and flicker noise (the flicker voltage goes as Iq to the power -0.35) and half the
# supply current; 2 % moves the noise by under 1 % and the supply current by about 1 %, and it holds one
# 0.5 um step of R3's trim, about 0.9 % of R3 at N = 24, either way of the target.
vref_tolerance = 0.01
pnp_current_tolerance = 0.02

[pnp]
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
ratio = 24
candidates = [24]

[resistor]
device = "sky130_fd_pr__res_xhigh_po_2p85"
width = 2.85
unit_length = 28.0
trim_least = 8.0          # um, the trim segment lies between this and one unit longer
trim_step = 0.5
dummies_each_end = 2

# M1 to M4 and the amplifier load share the unit, and the load runs at the mirrors' current density
[mirror]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 4
l = 20
gm_id = 5.73
bias = 0.5                # M4 against M1

[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 20
l = 6
gm_id = 24.7

# the tail mirror runs from a diode fed by M4
[tail]
device = "sky130_fd_pr__nfet_01v8"
w = 10
l = 2
gm_id = 21.9
current = 0.75            # tail current against the branch current

[compensation]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 20
l = 20
least = 1
most = 12

# the start-up is taken as drawn
[startup.ms]
device = "sky130_fd_pr__pfet_01v8"
w = 0.5
l = 20
count = 4

[startup.msa]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 4
l = 2
count = 1

[startup.mse]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 4
l = 2
count = 3

[startup.msd]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1
l = 2
count = 1

[startup.mso]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1
l = 2
count = 1

[startup.mst]
device = "sky130_fd_pr__nfet_01v8"
w = 4.5
l = 2
count = 1

[startup.mk]
device = "sky130_fd_pr__nfet_01v8"
w = 0.5
l = 20
count = 1
