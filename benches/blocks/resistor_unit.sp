resistor unit and R(16) of the trim string against temperature
* one unit as drawn in bias_loop (rppd 0.5 x 180 um and rhigh 0.5 x 1.9 um) and 52 of them for R(16)
v1 a 0 1
xa a m 0 rppd w=0.5u l=180u b=0
xb m 0 0 rhigh w=0.5u l=1.9u b=0
.options abstol=1e-15 reltol=1e-6
.control
foreach t 0 27 70
option temp=$t
op
let r_unit_kohm = -1e-3/i(v1)
let r16_mohm = r_unit_kohm * 52e-3
echo "temp = $t"
print r_unit_kohm r16_mohm
end
.endc
.end
