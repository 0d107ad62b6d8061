* kagtac idle pins: q2 and clk_offd high with the supplies, the static pins low
vq2 q2_src 0 pwl(0 0 300n {vdd})
rq2 q2_src q2 50
vcoff coff_src 0 0
rcoff coff_src clk_off 50
vcoffd coffd_src 0 pwl(0 0 300n {vdd})
rcoffd coffd_src clk_offd 50
vsel selq_src 0 0
rsel selq_src selq 50
vqr qrise_src 0 0
rqr qrise_src qrise 50
vm0 m0_src 0 0
rm0 m0_src mode0 50
vm1 m1_src 0 0
rm1 m1_src mode1 50
