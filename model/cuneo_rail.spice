* cuneo_rail behavioural model card

* The fitted values come as .param lines named rail_<parameter>, one set a
* corner. The pin thresholds keep their defaults.
.model cuneo_rail_fit cuneo_rail_model (
+ vctat_0={rail_vctat_0} vctat_1={rail_vctat_1} vctat_2={rail_vctat_2} vctat_3={rail_vctat_3}
+ vfeed={rail_vfeed} feed_slope={rail_feed_slope} iptat_0={rail_iptat_0} iptat_1={rail_iptat_1}
+ iptat_2={rail_iptat_2} iptat_3={rail_iptat_3} iptat_supply={rail_iptat_supply} vdd_ref={rail_vdd_ref}
+ r2_0={rail_r2_0} r2_1={rail_r2_1} r2_2={rail_r2_2} r2_3={rail_r2_3}
+ r2_4={rail_r2_4} r2_5={rail_r2_5} r2_6={rail_r2_6} r2_7={rail_r2_7}
+ r2_8={rail_r2_8} r2_9={rail_r2_9} r2_10={rail_r2_10} r2_11={rail_r2_11}
+ r2_12={rail_r2_12} r2_13={rail_r2_13} r2_14={rail_r2_14} r2_15={rail_r2_15}
+ r1_0={rail_r1_0} r1_1={rail_r1_1} r1_2={rail_r1_2} r1_3={rail_r1_3}
+ r1_4={rail_r1_4} r1_5={rail_r1_5} r1_6={rail_r1_6} r1_7={rail_r1_7}
+ r1_8={rail_r1_8} r1_9={rail_r1_9} r1_10={rail_r1_10} r1_11={rail_r1_11}
+ r1_12={rail_r1_12} r1_13={rail_r1_13} r1_14={rail_r1_14} r1_15={rail_r1_15}
+ ladder_1={rail_ladder_1} ladder_2={rail_ladder_2} offset={rail_offset} rout={rail_rout}
+ ropen={rail_ropen} fout={rail_fout} supply_slope={rail_supply_slope} ripple={rail_ripple}
+ fpsrr={rail_fpsrr} feedthrough={rail_feedthrough} cout={rail_cout} iq={rail_iq}
+ reference_load={rail_reference_load} bleed={rail_bleed} gm_exponent={rail_gm_exponent}
+ pole_exponent={rail_pole_exponent} ripple_exponent={rail_ripple_exponent}
+ )

* the IP's pins
.subckt cuneo_rail_va vdd dvdd vss vout trim_3 trim_2 trim_1 trim_0 rst_n
Nrail vdd dvdd vss vout trim_3 trim_2 trim_1 trim_0 rst_n cuneo_rail_fit
.ends cuneo_rail_va
