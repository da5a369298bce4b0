gmid_sweep: gm/ID sweep of sg13_lv_nmos (rfmode 0 and 1) and sg13_lv_pmos at one corner, temperature and L

* cupel.gmid rewrites the .lib, .temp and .param lines of a copy of this deck
* for every run. As it stands the deck runs tt at 27 C and L = 1 um.

.lib cornerMOSlv.lib mos_tt
.temp 27

* The second derivative is a difference of currents 5 mV apart, so reltol is
* far tighter than the default. Leave abstol at its default, because at 1e-14
* gmin and source stepping fail on the first operating point and only the
* transient fallback finds it.
.options reltol=1e-6 vntol=1e-9

* devices
.param width=10u length=1u fingers=5 vds=0.6

* sweeps
* The fine DC sweep runs one step past each end of the coarse grid, so that
* every coarse point has a neighbour on both sides.
.param fine_start=0.195 fine_stop=1.205 fine_step=5m
.param coarse_start=0.2 coarse_step=25m coarse_count=41 ac_freq=1meg
.csparam fine_start={fine_start}
.csparam fine_stop={fine_stop}
.csparam fine_step={fine_step}
.csparam coarse_start={coarse_start}
.csparam coarse_step={coarse_step}
.csparam coarse_count={coarse_count}
.csparam ac_freq={ac_freq}

* gate drive
* The pmos gates follow -v(g), so v(g) is VSG for them. Every gate hangs on
* its own series source to read its current in the AC runs.
Vgs g 0 0.6
Egp gp 0 g 0 -1

* nmos, rfmode=0
Vgn0 gn0 g 0 ac 1
Vdn0 dn0 0 {vds}
Xn0 dn0 gn0 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=0

* nmos, rfmode=1
Vgn1 gn1 g 0 ac 1
Vdn1 dn1 0 {vds}
Xn1 dn1 gn1 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=1

* pmos, rfmode=0
Vgp0 gp0 gp 0 ac 1
Vdp0 dp0 0 {-vds}
Xp0 dp0 gp0 0 0 sg13_lv_pmos w={width} l={length} ng={fingers} rfmode=0

* drain-driven copies for Cgd
Vgn0c gn0c g 0
Vdn0c dn0c 0 {vds} ac 1
Xn0c dn0c gn0c 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=0
Vgn1c gn1c g 0
Vdn1c dn1c 0 {vds} ac 1
Xn1c dn1c gn1c 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode=1
Vgp0c gp0c gp 0
Vdp0c dp0c 0 {-vds} ac 1
Xp0c dp0c gp0c 0 0 sg13_lv_pmos w={width} l={length} ng={fingers} rfmode=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fine DC sweep
* The list also holds the gate currents, because a save list stays in force
* for the AC runs below.
save v(g) i(vdn0) i(vdn1) i(vdp0)
save i(vgn0) i(vgn1) i(vgp0) i(vgn0c) i(vgn1c) i(vgp0c)
save @n.xn0.nsg13_lv_nmos[gm] @n.xn0.nsg13_lv_nmos[gds] @n.xn0.nsg13_lv_nmos[vth]
save @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[vth]
save @n.xp0.nsg13_lv_pmos[gm] @n.xp0.nsg13_lv_pmos[gds] @n.xp0.nsg13_lv_pmos[vth]
dc vgs $&fine_start $&fine_stop $&fine_step
let vgs = v(g)
let id_n0 = -i(vdn0)
let gm_n0 = @n.xn0.nsg13_lv_nmos[gm]
let gds_n0 = @n.xn0.nsg13_lv_nmos[gds]
let vth_n0 = @n.xn0.nsg13_lv_nmos[vth]
let id_n1 = -i(vdn1)
let gm_n1 = @n.xn1.nsg13_lv_nmos[gm]
let gds_n1 = @n.xn1.nsg13_lv_nmos[gds]
let vth_n1 = @n.xn1.nsg13_lv_nmos[vth]
let id_p0 = i(vdp0)
let gm_p0 = @n.xp0.nsg13_lv_pmos[gm]
let gds_p0 = @n.xp0.nsg13_lv_pmos[gds]
let vth_p0 = @n.xp0.nsg13_lv_pmos[vth]
wrdata gmid_dc.txt vgs id_n0 gm_n0 gds_n0 vth_n0 id_n1 gm_n1 gds_n1 vth_n1 id_p0 gm_p0 gds_p0 vth_p0

* capacitances at the coarse points
* The operating-point capacitances of the rfmode=1 card (the NQS build) do
* not match its AC admittance, so every capacitance comes from an AC run.
* The loop counters live in the const plot, which every AC plot can see.
setplot const
let step = 0
set appendwrite
while step lt coarse_count
  let vgs_now = coarse_start + step*coarse_step
  alter vgs dc = $&vgs_now
  ac lin 1 $&ac_freq $&ac_freq
  let omega = 2*pi*real(frequency)
  let vgs_ac = vgs_now
  let cgg_n0 = -imag(i(vgn0))/omega
  let cgd_n0 = imag(i(vgn0c))/omega
  let cgg_n1 = -imag(i(vgn1))/omega
  let cgd_n1 = imag(i(vgn1c))/omega
  let cgg_p0 = -imag(i(vgp0))/omega
  let cgd_p0 = imag(i(vgp0c))/omega
  wrdata gmid_ac.txt vgs_ac cgg_n0 cgd_n0 cgg_n1 cgd_n1 cgg_p0 cgd_p0
  destroy
  let step = step + 1
end

* operating-point capacitances at the last coarse point
* PSP reports the overlap terms apart from its intrinsic cgg and cgd.
op
let cgg_op_n0 = @n.xn0.nsg13_lv_nmos[cgg] + @n.xn0.nsg13_lv_nmos[cgsol] + @n.xn0.nsg13_lv_nmos[cgdol]
let cgd_op_n0 = @n.xn0.nsg13_lv_nmos[cgd] + @n.xn0.nsg13_lv_nmos[cgdol]
let cgg_op_n1 = @n.xn1.nsg13_lv_nmos[cgg] + @n.xn1.nsg13_lv_nmos[cgsol] + @n.xn1.nsg13_lv_nmos[cgdol]
let cgd_op_n1 = @n.xn1.nsg13_lv_nmos[cgd] + @n.xn1.nsg13_lv_nmos[cgdol]
let cgg_op_p0 = @n.xp0.nsg13_lv_pmos[cgg] + @n.xp0.nsg13_lv_pmos[cgsol] + @n.xp0.nsg13_lv_pmos[cgdol]
let cgd_op_p0 = @n.xp0.nsg13_lv_pmos[cgd] + @n.xp0.nsg13_lv_pmos[cgdol]
let vgs_op = v(g)
print vgs_op cgg_op_n0 cgd_op_n0 cgg_op_n1 cgd_op_n1 cgg_op_p0 cgd_op_p0

echo gmid_sweep done
quit
.endc

.end
