saoff -- input offset of the 16 column sense amplifiers firing together, by bisection
* supply
Vdd vdd 0 {vdd}
* sae driver: two inverters into 16 sa and the row's wire
Vsaei saei 0 pulse(0 {vdd} 0.4n 100p 100p 10n 20n)
XD1P saem saei vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N saem saei 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P sae saem vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2N sae saem 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sae sae 0 8f
* shared reference: refladder at trim 4, about 0.845 vdd
Vlo lo 0 0
Vhi hi 0 {vdd}
XT3AP t3m lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3AN t3m lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3BP t3 t3m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT3BN t3 t3m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2AP t2m hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2AN t2m hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2BP t2 t2m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT2BN t2 t2m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENAP enm hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENAN enm hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENBP enl enm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENBN enl enm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* TRIM1 and TRIM0 share TRIM3's driver (all three low)
XREF t3 t2 t3 t3 enl lo lo sae inn vdd 0 refladder
* inputs: each rbl floats behind 100 kohm on 22 fF, so it takes its kick like a precharged rbl
Vp0 ps0 0 {0.845*vdd}
Vp1 ps1 0 {0.845*vdd}
Vp2 ps2 0 {0.845*vdd}
Vp3 ps3 0 {0.845*vdd}
Vp4 ps4 0 {0.845*vdd}
Vp5 ps5 0 {0.845*vdd}
Vp6 ps6 0 {0.845*vdd}
Vp7 ps7 0 {0.845*vdd}
Vp8 ps8 0 {0.845*vdd}
Vp9 ps9 0 {0.845*vdd}
Vp10 ps10 0 {0.845*vdd}
Vp11 ps11 0 {0.845*vdd}
Vp12 ps12 0 {0.845*vdd}
Vp13 ps13 0 {0.845*vdd}
Vp14 ps14 0 {0.845*vdd}
Vp15 ps15 0 {0.845*vdd}
Rp0 ps0 inp0 100k
Rp1 ps1 inp1 100k
Rp2 ps2 inp2 100k
Rp3 ps3 inp3 100k
Rp4 ps4 inp4 100k
Rp5 ps5 inp5 100k
Rp6 ps6 inp6 100k
Rp7 ps7 inp7 100k
Rp8 ps8 inp8 100k
Rp9 ps9 inp9 100k
Rp10 ps10 inp10 100k
Rp11 ps11 inp11 100k
Rp12 ps12 inp12 100k
Rp13 ps13 inp13 100k
Rp14 ps14 inp14 100k
Rp15 ps15 inp15 100k
Cr0 inp0 0 22f
Cr1 inp1 0 22f
Cr2 inp2 0 22f
Cr3 inp3 0 22f
Cr4 inp4 0 22f
Cr5 inp5 0 22f
Cr6 inp6 0 22f
Cr7 inp7 0 22f
Cr8 inp8 0 22f
Cr9 inp9 0 22f
Cr10 inp10 0 22f
Cr11 inp11 0 22f
Cr12 inp12 0 22f
Cr13 inp13 0 22f
Cr14 inp14 0 22f
Cr15 inp15 0 22f
* sense row and q loads
X0 inp0 inn sae q0 vdd 0 sa
X1 inp1 inn sae q1 vdd 0 sa
X2 inp2 inn sae q2 vdd 0 sa
X3 inp3 inn sae q3 vdd 0 sa
X4 inp4 inn sae q4 vdd 0 sa
X5 inp5 inn sae q5 vdd 0 sa
X6 inp6 inn sae q6 vdd 0 sa
X7 inp7 inn sae q7 vdd 0 sa
X8 inp8 inn sae q8 vdd 0 sa
X9 inp9 inn sae q9 vdd 0 sa
X10 inp10 inn sae q10 vdd 0 sa
X11 inp11 inn sae q11 vdd 0 sa
X12 inp12 inn sae q12 vdd 0 sa
X13 inp13 inn sae q13 vdd 0 sa
X14 inp14 inn sae q14 vdd 0 sa
X15 inp15 inn sae q15 vdd 0 sa
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 20f
Cq9 q9 0 20f
Cq10 q10 0 20f
Cq11 q11 0 20f
Cq12 q12 0 20f
Cq13 q13 0 20f
Cq14 q14 0 20f
Cq15 q15 0 20f
* stimulus: every sr latch starts at q = 0, so an sa that has not decided reads 0
.ic v(x0.qi)=0 v(x1.qi)=0 v(x2.qi)=0 v(x3.qi)=0 v(x4.qi)=0 v(x5.qi)=0 v(x6.qi)=0 v(x7.qi)=0
.ic v(x8.qi)=0 v(x9.qi)=0 v(x10.qi)=0 v(x11.qi)=0 v(x12.qi)=0 v(x13.qi)=0 v(x14.qi)=0 v(x15.qi)=0
* measurement: two end points at -80 and +80 mV, then 11 bisection steps (0.08 mV); each sa's bracket
* goes to saoff.dat, from which benches/saoff.py prints the offsets
.control
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd inn
* the search's vectors live in the const plot, so each step's transient can be destroyed
* Each step's transient caps the time step at 20 ps (the bare 5 ps step capped it at 5 ps): on tt
* sample 3 every bracket stayed within 0.16 mV of the 5 ps run's, in a third of the time.
op
let vn0 = v(inn)
let hv0 = v(vdd)/2
set vnv = "$&vn0"
set hvv = "$&hv0"
setplot const
let vn = $vnv
let hvdd = $hvv
let span = 0.08
let lo = vector(16)*0 - span
let hi = vector(16)*0 + span
let oklo = vector(16)*0
let okhi = vector(16)*0
let qv = vector(16)*0
let step = 0
while step lt 13
  let i = 0
  while i lt 16
    let d = (lo[i] + hi[i])/2
    if step = 0
      let d = lo[i]
    end
    if step = 1
      let d = hi[i]
    end
    let vp = vn + d
    alter vp$&i dc = $&vp
    let i = i + 1
  end
  tran 5p 2.5n 0 20p
  let i = 0
  while i lt 16
    let qend = v(q$&i)[length(v(q$&i)) - 1]
    let qv[i] = qend gt hvdd
    let i = i + 1
  end
  let i = 0
  while i lt 16
    if step = 0
      let oklo[i] = qv[i]
    end
    if step = 1
      let okhi[i] = 1 - qv[i]
    end
    if step gt 1
      let mid = (lo[i] + hi[i])/2
      if qv[i] gt 0.5
        let lo[i] = mid
      else
        let hi[i] = mid
      end
    end
    let i = i + 1
  end
  destroy
  let step = step + 1
end
echo "# sa lo_mv hi_mv ok_lo ok_hi" > saoff.dat
let i = 0
while i lt 16
  let l = lo[i]*1000
  let h = hi[i]*1000
  let a = oklo[i]
  let b = okhi[i]
  echo "$&i $&l $&h $&a $&b" >> saoff.dat
  let i = i + 1
end
let vref_v = vn
print vref_v
.endc
.end
