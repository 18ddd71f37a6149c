* ccii_channel: the macro, ccii_core with the reset integrator on z
.subckt ccii_channel vdd vss iref y x z vrst rst trim5 trim4 trim3 trim2 trim1 trim0
xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core
xint z vrst rst vss integrator
.ends ccii_channel
