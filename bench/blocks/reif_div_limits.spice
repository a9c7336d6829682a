reif_div limits bench: highest and lowest working clock frequency
* ------------------------------------------------------------------
* reif_div_limits.spice   divider frequency range at N = 8 and 11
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
* tag = frequency in MHz times 100 plus N
foreach tag 120008 120011 150008 150011 180008 180011 5008 5011 2008 2011 1008 1011
  let fmhz = floor($tag/100)
  let nd = $tag - 100*fmhz
  let f = fmhz*1e6
  let per = 1/f
  let tr = 1e-9 + 3.25*per
  alterparam freq = $&f
  alterparam code = $&nd
  alterparam trst = $&tr
  reset
  let vh = @vdd[dc]/2
  let trise = tr + 25e-12
  let nout = 3
  let tstop = trise + (nout*nd + 1)*per
  tran 2p $&tstop 0 20p

  * clk rising edges
  let nclk = floor((tstop - 1.1e-9)*f)
  let tc = vector(nclk)
  let j = 0
  while j < nclk
    let k = j + 1
    meas tran tmp when v(clk)=$&vh rise=$&k
    let tc[j] = tmp
    let j = j + 1
  end

  * out rising edges, one more would be a spurious edge
  let to = vector(nout)
  let k = 0
  while k < nout
    let kk = k + 1
    meas tran tmp when v(out)=$&vh rise=$&kk
    let to[k] = tmp
    let k = k + 1
  end
  let kk = nout + 1
  let extra = 0
  meas tran extra when v(out)=$&vh rise=$&kk
  let spurious = extra gt 0

  * clk edges in each out interval, first one from rstb
  let counts = vector(nout)
  let delays = vector(nout)
  let k = 0
  while k < nout
    if k = 0
      let lo = trise
    else
      let lo = to[k-1]
    end
    let hi = to[k]
    let cnt = 0
    let last = 0
    let j = 0
    while j < nclk
      if tc[j] > lo
        if tc[j] < hi
          let cnt = cnt + 1
          let last = tc[j]
        end
      end
      let j = j + 1
    end
    let counts[k] = cnt
    let delays[k] = hi - last
    let k = k + 1
  end

  * supply current over whole output cycles
  let ta = to[1]
  let tb = to[nout-1]
  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  * clk pin charge over one rising edge
  let qa = tc[4] - per/4
  let qb = tc[4] + per/4
  meas tran qclk integ i(vclk) from=$&qa to=$&qb
  let cin = qclk/@vdd[dc]
  let v10 = @vdd[dc]*0.1
  let v90 = @vdd[dc]*0.9
  meas tran trclk trig v(clk) val=$&v10 rise=5 targ v(clk) val=$&v90 rise=5
  let trps = trclk*1e12
  let ima = -iavg*1e6
  let dmin = vecmin(delays)*1e12
  let dmax = vecmax(delays)*1e12
  let cinf = cin*1e15
  let c0 = counts[0]
  let c1 = counts[1]
  let c2 = counts[2]
  echo "RESULT f_MHz $&fmhz N $&nd first $&c0 intervals $&c1 $&c2 delay_ps $&dmin $&dmax idd_uA $&ima cin_fF $&cinf clk_rise_ps $&trps spurious $&spurious"
end
.endc
.end
