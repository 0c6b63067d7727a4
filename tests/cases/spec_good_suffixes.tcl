# Supply tile with SPICE suffixes
design supply_tile
kit ihp-sg13g2
vdd 3300m
vout 1500M
load {min 0 max 5m}
corners {tt ss_cold ss_hot ff_cold ff_hot}
transformer {
    lp 8n
    ls 8N
    k 750m
    # series resistance of each winding
    rp 2.2
    rs 0.0000022meg
    cp 1000f
}
