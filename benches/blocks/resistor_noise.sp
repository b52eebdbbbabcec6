resistor noise: the kit's rppd and rhigh against 4kTR (schematic)
* each resistor alone on its node, the input coupled through 1 pF, so that at 10 kHz the node's
* noise is the resistor's own; copies on 1 V give each resistance
.options klu=0
vin in 0 dc 0 ac 1
cp in op 1p
XRP op 0 0 rppd w=0.5u l=180u b=0
ch in oh 1p
XRH oh 0 0 rhigh w=0.5u l=30.4u b=0
vrp rp 0 dc 1
XRPD rp 0 0 rppd w=0.5u l=180u b=0
vrh rh 0 dc 1
XRHD rh 0 0 rhigh w=0.5u l=30.4u b=0

.control
op
let r_rppd = -1 / i(vrp)
let r_rhigh = -1 / i(vrh)
print r_rppd r_rhigh
noise v(op) vin lin 1 10k 10k
let vn_rppd = onoise_spectrum
print vn_rppd
noise v(oh) vin lin 1 10k 10k
let vn_rhigh = onoise_spectrum
print vn_rhigh
.endc
.end
