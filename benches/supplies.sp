* Supplies and reference pads of the macro, each with its source resistance
* The high supply and the references rise after high_delay, the core supply
* after core_delay, each in the time rise. Each supply pin carries 1 nF of
* on-chip decoupling. A 100 nF board capacitor here stopped runs with
* "timestep too small" at the supply node: once the step shrank at a fast
* edge, its C/h swamped the node's currents beyond what Newton's current
* tolerance can resolve, so the step never grew again.

.subckt supplies vddh vdd vrefh vrefl rise=10u high_delay=0 core_delay=0

* SUPPLY PINS
Vvddh vddh_src 0 pwl(0 0 {high_delay+1n} 0 {high_delay+1n+rise} {vddh})
Rvddh vddh_src vddh 0.5
Cvddh vddh 0 1n
Vvdd vdd_src 0 pwl(0 0 {core_delay+1n} 0 {core_delay+1n+rise} {vdd})
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 1n

* REFERENCE PADS
Vrefh refh_src 0 pwl(0 0 {high_delay+1n} 0 {high_delay+1n+rise} 1.35)
Rrefh refh_src vrefh 10
Vrefl refl_src 0 pwl(0 0 {high_delay+1n} 0 {high_delay+1n+rise} 0.20)
Rrefl refl_src vrefl 10
.ends supplies
