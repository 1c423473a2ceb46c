gmid: gm/Id of the kit's 1.8 V devices against current density
* ----------------------------------------------------------------------------
* gmid.sp   gm/Id at the densities the budgets use
* ----------------------------------------------------------------------------

* Run by make gmid, which puts the typical model library ahead of this deck.
* Each device is 10 um wide. Drains sit at 0.3 V from their source, the
* headroom the stage gives its current sources.

.temp 27
Vgn   gn   0    0.5
Vgp   gp   0    1.3
Vdd   vdd  0    1.8

Vdn1  dn1  0    0.3
Xn1   dn1  gn   0    0   sky130_fd_pr__nfet_01v8 w=10 l=0.5
Vdn2  dn2  0    0.3
Xn2   dn2  gn   0    0   sky130_fd_pr__nfet_01v8 w=10 l=4
Vdn3  dn3  0    0.3
Xn3   dn3  gn   0    0   sky130_fd_pr__nfet_01v8 w=10 l=7
Vdp1  dp1  0    1.5
Xp1   dp1  gp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1
Vdp2  dp2  0    1.5
Xp2   dp2  gp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=4

.control
* NMOS, density in A per square
dc vgn 0.2 1.0 2m
let d_n_l0p5 = -i(vdn1)*0.5/10
let g_n_l0p5 = deriv(-i(vdn1))/(-i(vdn1))
let d_n_l4 = -i(vdn2)*4/10
let g_n_l4 = deriv(-i(vdn2))/(-i(vdn2))
let d_n_l7 = -i(vdn3)*7/10
let g_n_l7 = deriv(-i(vdn3))/(-i(vdn3))
foreach device n_l0p5 n_l4 n_l7
  foreach density 30n 300n 1u 3u
    meas dc at_{$device}_{$density} when d_{$device}=$density
    meas dc gmid_{$device}_{$density} find g_{$device} at=at_{$device}_{$density}
  end
end

* PMOS
dc vgp 1.0 0.2 -2m
let d_p_l1 = i(vdp1)*1/10
let g_p_l1 = -deriv(i(vdp1))/i(vdp1)
let d_p_l4 = i(vdp2)*4/10
let g_p_l4 = -deriv(i(vdp2))/i(vdp2)
foreach device p_l1 p_l4
  foreach density 30n 300n 1u 3u
    meas dc at_{$device}_{$density} when d_{$device}=$density
    meas dc gmid_{$device}_{$density} find g_{$device} at=at_{$device}_{$density}
  end
end
.endc
.end
