# Extra top-level key
design supply_tile
kit ihp-sg13g2
vdd 3.3
vout 1.5
iq 300u
load {min 0 max 5e-3}
corners {tt ss_cold ss_hot ff_cold ff_hot}
transformer {lp 8e-9 ls 8e-9 k 0.75 rp 2.2 rs 2.2 cp 1e-12}
