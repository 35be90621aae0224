ali_step.seg written from measured turn-on times
* Sub-switch gates as pulses through 50 ohm, stepping every two periods
* (fs = 150 MHz). Gate 6 of the I path never rises.
.param period=4.1666667e-10 stride=2 start=3n
.param s={stride*period}
vi0 si0 0 pulse(0 1.2 {start+0*s} 25p 25p 1u 2u)
vi1 si1 0 pulse(0 1.2 {start+1*s} 25p 25p 1u 2u)
vi2 si2 0 pulse(0 1.2 {start+2*s} 25p 25p 1u 2u)
vi3 si3 0 pulse(0 1.2 {start+3*s} 25p 25p 1u 2u)
vi4 si4 0 pulse(0 1.2 {start+4*s} 25p 25p 1u 2u)
vi5 si5 0 pulse(0 1.2 {start+5*s} 25p 25p 1u 2u)
vi6 si6 0 0
vi7 si7 0 pulse(0 1.2 {start+7*s} 25p 25p 1u 2u)
vq0 sq0 0 pulse(0 1.2 {start+0*s+30p} 25p 25p 1u 2u)
vq1 sq1 0 pulse(0 1.2 {start+1*s+60p} 25p 25p 1u 2u)
vq2 sq2 0 pulse(0 1.2 {start+2*s+10p} 25p 25p 1u 2u)
vq3 sq3 0 pulse(0 1.2 {start+3*s+90p} 25p 25p 1u 2u)
vq4 sq4 0 pulse(0 1.2 {start+4*s+40p} 25p 25p 1u 2u)
vq5 sq5 0 pulse(0 1.2 {start+5*s+20p} 25p 25p 1u 2u)
vq6 sq6 0 pulse(0 1.2 {start+6*s+70p} 25p 25p 1u 2u)
vq7 sq7 0 pulse(0 1.2 {start+7*s+50p} 25p 25p 1u 2u)
ri0 si0 gi0 50
ri1 si1 gi1 50
ri2 si2 gi2 50
ri3 si3 gi3 50
ri4 si4 gi4 50
ri5 si5 gi5 50
ri6 si6 gi6 50
ri7 si7 gi7 50
rq0 sq0 gq0 50
rq1 sq1 gq1 50
rq2 sq2 gq2 50
rq3 sq3 gq3 50
rq4 sq4 gq4 50
rq5 sq5 gq5 50
rq6 sq6 gq6 50
rq7 sq7 gq7 50
ci0 gi0 0 10f
ci1 gi1 0 10f
ci2 gi2 0 10f
ci3 gi3 0 10f
ci4 gi4 0 10f
ci5 gi5 0 10f
ci6 gi6 0 10f
ci7 gi7 0 10f
cq0 gq0 0 10f
cq1 gq1 0 10f
cq2 gq2 0 10f
cq3 gq3 0 10f
cq4 gq4 0 10f
cq5 gq5 0 10f
cq6 gq6 0 10f
cq7 gq7 0 10f
.tran 5p 12n 0 5p
.control
set num_threads=1
run

* One line per path, nan for a gate that never crossed
echo "* first turn-on times" > ali_step.seg
foreach path i q
  set line = "$path 2 4.1666667e-10"
  let k = 0
  while k < 8
    let on = 0
    meas tran on when v(g$path$&k)=0.6 rise=1
    if on > 0
      set line = "$line $&on"
    else
      set line = "$line nan"
    end
    let k = k + 1
  end
  echo "$line" >> ali_step.seg
end
.endc
.end
