* cuneo_rail

* rail_core comes from the drawn core's cell, extracted or schematic

* the product: the pass device's drain and the feedback input on one net
.subckt cuneo_rail vdd dvdd vss vout trim_3 trim_2 trim_1 trim_0 rst_n
Xopen vdd dvdd vss vout vout trim_3 trim_2 trim_1 trim_0 rst_n cuneo_rail_open
.ends cuneo_rail

* The whole IP with vout and fb apart. Only the loop benches use it, with a
* probe between the two; they join at the core's output edge.
.subckt cuneo_rail_open vdd dvdd vss vout fb trim_3 trim_2 trim_1 trim_0 rst_n

* drawn core
Xcore vdd vss vout fb
+ tap_on_0 tap_on_1 tap_on_2 tap_on_3 tap_on_4 tap_on_5 tap_on_6 tap_on_7 tap_on_8 tap_on_9 tap_on_10 tap_on_11 tap_on_12 tap_on_13 tap_on_14 tap_on_15 
+ rail_core

* trim logic
Xdecoder trim_0 trim_1 trim_2 trim_3 rst_n
+ tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+ dvdd vss trim_decoder

* level shifters. Tap 8 takes out_b, so that all-low selects it.
Xshift0 dvdd vdd vss tap_sel_0 tap_on_0 unused_0 level_shifter
Xshift1 dvdd vdd vss tap_sel_1 tap_on_1 unused_1 level_shifter
Xshift2 dvdd vdd vss tap_sel_2 tap_on_2 unused_2 level_shifter
Xshift3 dvdd vdd vss tap_sel_3 tap_on_3 unused_3 level_shifter
Xshift4 dvdd vdd vss tap_sel_4 tap_on_4 unused_4 level_shifter
Xshift5 dvdd vdd vss tap_sel_5 tap_on_5 unused_5 level_shifter
Xshift6 dvdd vdd vss tap_sel_6 tap_on_6 unused_6 level_shifter
Xshift7 dvdd vdd vss tap_sel_7 tap_on_7 unused_7 level_shifter
Xshift8 dvdd vdd vss tap_sel_8 unused_8 tap_on_8 level_shifter
Xshift9 dvdd vdd vss tap_sel_9 tap_on_9 unused_9 level_shifter
Xshift10 dvdd vdd vss tap_sel_10 tap_on_10 unused_10 level_shifter
Xshift11 dvdd vdd vss tap_sel_11 tap_on_11 unused_11 level_shifter
Xshift12 dvdd vdd vss tap_sel_12 tap_on_12 unused_12 level_shifter
Xshift13 dvdd vdd vss tap_sel_13 tap_on_13 unused_13 level_shifter
Xshift14 dvdd vdd vss tap_sel_14 tap_on_14 unused_14 level_shifter
Xshift15 dvdd vdd vss tap_sel_15 tap_on_15 unused_15 level_shifter

* output capacitor
Xcap vout vss output_cap

* estimated wire loads of the tap lines
XCw_tap0 tap_on_0 vss cparasitic c=20f
XCw_tap1 tap_on_1 vss cparasitic c=20f
XCw_tap2 tap_on_2 vss cparasitic c=20f
XCw_tap3 tap_on_3 vss cparasitic c=20f
XCw_tap4 tap_on_4 vss cparasitic c=20f
XCw_tap5 tap_on_5 vss cparasitic c=20f
XCw_tap6 tap_on_6 vss cparasitic c=20f
XCw_tap7 tap_on_7 vss cparasitic c=20f
XCw_tap8 tap_on_8 vss cparasitic c=20f
XCw_tap9 tap_on_9 vss cparasitic c=20f
XCw_tap10 tap_on_10 vss cparasitic c=20f
XCw_tap11 tap_on_11 vss cparasitic c=20f
XCw_tap12 tap_on_12 vss cparasitic c=20f
XCw_tap13 tap_on_13 vss cparasitic c=20f
XCw_tap14 tap_on_14 vss cparasitic c=20f
XCw_tap15 tap_on_15 vss cparasitic c=20f

* estimated wire loads of the select lines and the trim inputs
XCw_sel0 tap_sel_0 vss cparasitic c=10f
XCw_sel1 tap_sel_1 vss cparasitic c=10f
XCw_sel2 tap_sel_2 vss cparasitic c=10f
XCw_sel3 tap_sel_3 vss cparasitic c=10f
XCw_sel4 tap_sel_4 vss cparasitic c=10f
XCw_sel5 tap_sel_5 vss cparasitic c=10f
XCw_sel6 tap_sel_6 vss cparasitic c=10f
XCw_sel7 tap_sel_7 vss cparasitic c=10f
XCw_sel8 tap_sel_8 vss cparasitic c=10f
XCw_sel9 tap_sel_9 vss cparasitic c=10f
XCw_sel10 tap_sel_10 vss cparasitic c=10f
XCw_sel11 tap_sel_11 vss cparasitic c=10f
XCw_sel12 tap_sel_12 vss cparasitic c=10f
XCw_sel13 tap_sel_13 vss cparasitic c=10f
XCw_sel14 tap_sel_14 vss cparasitic c=10f
XCw_sel15 tap_sel_15 vss cparasitic c=10f
XCw_trim0 trim_0 vss cparasitic c=30f
XCw_trim1 trim_1 vss cparasitic c=30f
XCw_trim2 trim_2 vss cparasitic c=30f
XCw_trim3 trim_3 vss cparasitic c=30f
XCw_rst rst_n vss cparasitic c=30f
.ends cuneo_rail_open
