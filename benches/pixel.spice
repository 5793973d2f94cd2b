* bench pixel: source follower, row switch and column sink on a 2 pF line
.subckt bench_pixel vdd vss fd row isink pix

* source follower and row select
XSF vdd fd node vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XRS node row pix vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0

* column sink mirrored from the bench's current
XMD isink isink vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
XMS pix isink vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0

* column line
XCL pix vss cparasitic c=2p

.ends bench_pixel
