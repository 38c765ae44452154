* Bench pins: supply branches and trim pins of the IP

.include ../spice/cuneo_rail.spice

.param code=8 reset_level=1

* Main supply through its source resistance, with its pad and local decoupling.
* Each bench drives the node supply with its own source, Vsupply.
Rsupply supply vdd 0.5
Cpad vdd 0 10p

* logic supply through its source resistance, with its pad and local decoupling
Vdvdd dsupply 0 {dvdd}
Rdvdd dsupply dvdd 10
Cdpad dvdd 0 10p

* trim pins through 1 kohm
Vreset reset 0 {dvdd*reset_level}
Rreset reset rst_n 1k
Vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}
Rtrim0 trim0 trim_0 1k
Vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Rtrim1 trim1 trim_1 1k
Vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Rtrim2 trim2 trim_2 1k
Vtrim3 trim3 0 {dvdd*floor(code/8)}
Rtrim3 trim3 trim_3 1k

* Give every node a 1e12 ohm path to ground. The start-up timers and the
* capacitor-held nodes have no DC path, and without it gmin and source
* stepping fail and ngspice falls back to a pseudo-transient operating point.
.option rshunt=1e12
