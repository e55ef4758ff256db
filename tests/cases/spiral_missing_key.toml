# square spiral on TopMetal2 over a patterned poly shield
# process figures: SG13G2 Process Specification (Rev. 1.2), section 2.13 (sheet resistance
# and temperature coefficient) and section 2.16 (Layer Thickness Values)

[geometry]
turns = 4.5
outer_um = 240
spacing_um = 3

[metal]
name = "TopMetal2"
sheet_mohm = 11       # RSTM2, typical
thickness_nm = 3000   # TTM2
tc1_ppm = 3800        # TC1RSTM2

[dielectric]
permittivity = 3.9
# substrate up to the underside of TopMetal2: TILD0, TMET1, TILD1, TMET2, TILD2, TMET3,
# TILD3, TMET4, TILD4, TMET5, TILDTM1, TTM1, TILTM2
below_nm = [640, 420, 540, 490, 540, 490, 540, 490, 540, 490, 850, 2000, 2800]
# the crossunder runs in TopMetal1 (TILTM2)
crossunder_nm = 2800

[substrate]
go_s_per_um2 = 1e-7
co_ff_per_um2 = 5e-3

[shield]
layer = "GatPoly"
thickness_nm = 160    # TGATPOLY
co_ff_per_um2 = 1e-3

[analysis]
frequency_ghz = 2.45
