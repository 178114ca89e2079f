* Block with one device of each kind, for the area estimate
.subckt area_block a b vss
xq1     a      b      vss    vss  npn13G2  Nx=1
xq2     a      b      vss    vss  npn13G2  Nx=2
xr1     a      b      vss    rppd          w=2u    l=5u
xc1     a      b      cap_cmim             w=10u   l=10u
xm1     a      b      vss    vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
.ends area_block
