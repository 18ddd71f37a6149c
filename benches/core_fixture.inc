* supplies, reference current, y and reset levels and trim code 32 for the core benches
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
riref vdd iref 10meg
vy ysrc 0 {yv}
ry ysrc y 1k
vrst vrstsrc 0 1.25
rvrst vrstsrc vrst 100
vtrimhigh trimhigh 0 {vdd}
rtrim5 trimhigh trim5 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
