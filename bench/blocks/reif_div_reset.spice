reif_div reset bench: clk edges from rstb release to the first out edge
* ------------------------------------------------------------------
* reif_div_reset.spice   reset release phase against first-edge count
* ------------------------------------------------------------------
.include header.spice

.param freq=600e6 code=12 trst=6.5n
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*floor(code/8)}
.options method=trap

vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* clock source and tap driver, 6 fF of tap wiring gives 60 ps edges
vsrc  src  0 pulse({vdd} 0 1n 60p 60p {0.5/freq-60p} {1/freq})
xdn   drv  src 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp   drv  src vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ctap  drv  0   6f
vclk  drv  clk 0

* program and reset
vn0   n0   0 {bit0}
vn1   n1   0 {bit1}
vn2   n2   0 {bit2}
vn3   n3   0 {bit3}
vrstb rstb 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})

xdiv  vdd 0 clk n0 n1 n2 n3 rstb out reif_div
cload out 0 10f

.control
set noaskquit
* rstb lead on the fifth clk edge in ps, 70 ps is the source to clk pin lag
foreach lead 300 100 40 20 0 -20 -40 -60 -80 -100 -120 -150 -200 -300
  let per = 1/600e6
  let tr = 1e-9 + 4*per - $lead*1e-12 - 25e-12 + 70e-12
  alterparam trst = $&tr
  reset
  let vh = @vdd[dc]/2
  let trise = tr + 25e-12
  let tstop = trise + 14*per
  tran 2p $&tstop 0 10p
  meas tran tout when v(out)=$&vh rise=1
  meas tran tedge when v(clk)=$&vh rise=5
  let lead_ps = (tedge - trise)*1e12
  let nclk = floor((tstop - 1.1e-9)/per)
  let j = 1
  let cnt = 0
  while j <= nclk
    meas tran tmp when v(clk)=$&vh rise=$&j
    if tmp > trise
      if tmp < tout
        let cnt = cnt + 1
      end
    end
    let j = j + 1
  end
  echo "RESULT lead_ps $&lead_ps first $&cnt"
end
.endc
.end
