// Written by model/va_fit.py from the extracted netlist at tt (signoff sim signoff/tsense.toml settle --corner tt --at temp=37 -j 1), at commit c60ac43.
// Rerun the script (make va-fit) rather than editing these values.
parameter real reference_temperature = 310.15;  // K
parameter real reference_supply = 1.8;  // V
parameter real supply_low = 1.6;  // V
parameter real supply_high = 2;  // V
parameter real vbe_gap = 1.105144893;  // V
parameter real vbe_reference = 0.595021952;  // V
parameter real vbe_curvature = 4.676175351;
parameter real vbe_supply = 0.001894525033;  // V/V
parameter real vbe_supply_square = -0.0005682466483;  // V/V2
parameter real vbe_supply_temperature = -0.001329026045;  // V/V
parameter real dvbe_reference = 0.05643440204;  // V
parameter real dvbe_curvature = -0.0004934221362;  // V
parameter real dvbe_supply = 2.70254622e-06;  // V/V
parameter real dvbe_supply_square = -1.902919714e-06;  // V/V2
parameter real dvbe_supply_temperature = 2.82047169e-05;  // V/V
parameter real idd_reference = 2.280365779e-07;  // A
parameter real idd_temperature = 1.128969798;
parameter real idd_temperature_square = 0.09837237037;
parameter real idd_supply = 0.0987117375;  // 1/V
parameter real leakage_reference = 2.448063043e-11;  // A
parameter real leakage_temperature = 28.65922883;
parameter real leakage_ideality = 1.770885373;
parameter real idd_off = 5.277422943e-11;  // A
parameter real g11 = 1.735481903e-06;  // S
parameter real g12 = 1.576277328e-06;  // S
parameter real g21 = -1.569013341e-06;  // S
parameter real g22 = 4.862139177e-06;  // S
parameter real h11 = 2.573912366e-06;  // S
parameter real h12 = -2.135229915e-06;  // S
parameter real h21 = 1.055275489e-06;  // S
parameter real h22 = -7.855828072e-07;  // S
parameter real tau_loop = 2.314506931e-06;  // s
parameter real c_vbe = 6.500316842e-12;  // F
parameter real c_vbe8 = 6.337370532e-12;  // F
parameter real c_between = 2.685935213e-14;  // F
parameter real r_discharge_vbe = 20723.73812;  // Ohm
parameter real r_discharge_vbe8 = 20723.89624;  // Ohm
parameter real recovery_knee = 0.001;  // V
parameter real recovery_below = 0.15;  // V
parameter real recovery_above = 0.05;  // V
parameter real recovery_current_vbe = 2.167147542e-08;  // A
parameter real recovery_current_vbe8 = 1.955974609e-08;  // A
parameter real recovery_scale = 0.3678287187;  // kT/q
parameter real recovery_temperature = 0.3437684817;
