* wake energy: known supply currents through benches/wake_energy.inc
* A pwl load on a 1.5 V supply that settles at 19.4 mA, on a 0.1 ns grid with
* 1 ns windows. Every corner of the pwl lies on the grid and each overshoot
* leaves and rejoins 19.4 mA in a step, held there for a window, so the
* windows' charge above 19.4 mA is the pwl's own. en's edges: 10, 150, 300,
* 450 and 600 ns.
vdd vdd 0 1.5
iload vdd 0 pwl(0 0 10n 0 30n 2m 35n 19.4m 36n 19.4m 36.1n 25m 50n 25m 50.1n 19.4m 100n 19.4m 100.1n 0
+ 150n 0 160n 19.4m 161n 19.4m 161.1n 28.5m 170n 28.5m 185n 22m 185.1n 19.4m 250n 19.4m 250.1n 0
+ 300n 0 310n 19.4m 311n 19.4m 311.1n 25m 400n 21m 400.1n 0
+ 450n 0 470n 19.4m 550n 19.4m 550.1n 0
+ 600n 0 625n 19.4m 626n 19.4m 626.1n 25m 640n 25m 640.1n 19.5m 700n 19.5m 700.1n 0)
.control
tran 0.1n 710n 0 0.1n
linearize i(vdd)
let dt = 0.1n
let np = 10
let ifin = 19.4m
let energy_vdd = 1.5

* 5.6 mA above for 14 ns (13.9 ns flat, two 0.1 ns ramps): 78.4 pC, 117.6 pJ;
* the 411.5 pC below 19.4 mA from 10 to 35 ns must not count
echo "case first"
echo "expect wake1_energy_pj 117.6"
let energy_from = 10n
let energy_to = 100n
set energy_name = wake1_energy_pj
.include ../../benches/wake_energy.inc

* 9.1 mA: the ramp 0.455 pC, flat to 170 ns 80.99 pC, down to 2.6 mA at
* 185 ns 87.75 pC, the step 0.13 pC: 169.325 pC, 253.9875 pJ
echo "case second"
echo "expect wake2_energy_pj 253.9875"
let energy_from = 150n
let energy_to = 250n
set energy_name = wake2_energy_pj
.include ../../benches/wake_energy.inc

* still 21 mA, 8 % high, when the period ends
echo "case unsettled"
echo "expect withheld: the supply current is not within 1 %"
let energy_from = 300n
let energy_to = 400n
set energy_name = wake1_energy_pj
.include ../../benches/wake_energy.inc

* rises to 19.4 mA and stays: nothing above it
echo "case no-overshoot"
echo "expect wake1_energy_pj 0"
let energy_from = 450n
let energy_to = 550n
set energy_name = wake1_energy_pj
.include ../../benches/wake_energy.inc

* the first case's 78.4 pC, then 0.1 mA high, inside 1 %: the last window
* outside (640.0 to 640.9 ns) ends the sum, and the windows up to it take
* the nine samples after the step with weights 0.9 down to 0.1, so 4.5
* samples of 0.1 mA x 0.1 ns: 78.445 pC, 117.6675 pJ
echo "case settled-high"
echo "expect wake1_energy_pj 117.6675"
let energy_from = 600n
let energy_to = 700n
set energy_name = wake1_energy_pj
.include ../../benches/wake_energy.inc
.endc
.end
