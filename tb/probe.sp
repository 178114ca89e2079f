probe deck
.include ../circuits/ligduo_coil.sp
v1 a 0 {vdd}
x1 a b ligduo_coil
r1 b 0 1k
xq a a b 0 npn13G2 Nx=1
.control
op
print v(b)
echo "probe_v = $&v(b)"
.endc
.end
