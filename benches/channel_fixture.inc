* the photodiode model at x and the macro itself; the reset level comes with the supplies
vpd pdret 0 1.5
rpd x pdret 1meg
cpd x pdret 2p
xchannel vdd vss iref y x z vrst rst trim5 trim4 trim3 trim2 trim1 trim0 ccii_channel
