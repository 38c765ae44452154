* Bench fixture: the IP, its supply branches and its trim pins

.include pins.spice

Xdut vdd dvdd 0 vout trim_3 trim_2 trim_1 trim_0 rst_n cuneo_rail
