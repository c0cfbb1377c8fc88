thermal noise of the kit's poly resistors in .noise
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
iprobe 0 top dc 1u ac 1
xresistor top 0 0 @DEVICE@ w=1u l=10u

.control
set wr_singlescale
set wr_vecnames
op
let resistance = v(top) / 1u
echo "resistance = $&resistance"
noise v(top) iprobe lin 3 1g 3g
setplot previous
wrdata poly_noise.txt onoise_spectrum
.endc
.end
