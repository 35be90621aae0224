ali_step.seg from gates that keep pulsing, and one that stops
* Sub-switch gates as 100 ps pulses every carrier period through 50 ohm,
* turning on one period apart (fs = 300 MHz). Gate 3 of the Q path pulses once.
.param period=4.1666667e-10 start=3n
vi0 si0 0 pulse(0 1.2 {start+0*period+0} 25p 25p 80p {period})
vi1 si1 0 pulse(0 1.2 {start+1*period+0} 25p 25p 80p {period})
vi2 si2 0 pulse(0 1.2 {start+2*period+0} 25p 25p 80p {period})
vi3 si3 0 pulse(0 1.2 {start+3*period+0} 25p 25p 80p {period})
vi4 si4 0 pulse(0 1.2 {start+4*period+0} 25p 25p 80p {period})
vi5 si5 0 pulse(0 1.2 {start+5*period+0} 25p 25p 80p {period})
vi6 si6 0 pulse(0 1.2 {start+6*period+0} 25p 25p 80p {period})
vi7 si7 0 pulse(0 1.2 {start+7*period+0} 25p 25p 80p {period})
vq0 sq0 0 pulse(0 1.2 {start+0*period+30p} 25p 25p 80p {period})
vq1 sq1 0 pulse(0 1.2 {start+1*period+30p} 25p 25p 80p {period})
vq2 sq2 0 pulse(0 1.2 {start+2*period+30p} 25p 25p 80p {period})
vq3 sq3 0 pulse(0 1.2 {start+3*period+30p} 25p 25p 80p 1u)
vq4 sq4 0 pulse(0 1.2 {start+4*period+30p} 25p 25p 80p {period})
vq5 sq5 0 pulse(0 1.2 {start+5*period+30p} 25p 25p 80p {period})
vq6 sq6 0 pulse(0 1.2 {start+6*period+30p} 25p 25p 80p {period})
vq7 sq7 0 pulse(0 1.2 {start+7*period+30p} 25p 25p 80p {period})
ri0 si0 gi0 50
ci0 gi0 0 10f
ri1 si1 gi1 50
ci1 gi1 0 10f
ri2 si2 gi2 50
ci2 gi2 0 10f
ri3 si3 gi3 50
ci3 gi3 0 10f
ri4 si4 gi4 50
ci4 gi4 0 10f
ri5 si5 gi5 50
ci5 gi5 0 10f
ri6 si6 gi6 50
ci6 gi6 0 10f
ri7 si7 gi7 50
ci7 gi7 0 10f
rq0 sq0 gq0 50
cq0 gq0 0 10f
rq1 sq1 gq1 50
cq1 gq1 0 10f
rq2 sq2 gq2 50
cq2 gq2 0 10f
rq3 sq3 gq3 50
cq3 gq3 0 10f
rq4 sq4 gq4 50
cq4 gq4 0 10f
rq5 sq5 gq5 50
cq5 gq5 0 10f
rq6 sq6 gq6 50
cq6 gq6 0 10f
rq7 sq7 gq7 50
cq7 gq7 0 10f
.tran 2p 10n 0 2p
.control
set num_threads=1
run

* As in benches/ali_step.sp: nan for a gate that does not pulse again
* 1.5 to 2.5 periods after it turned on
let period = 4.1666667e-10
echo "* turn-on times" > ali_step.seg
foreach path i q
  set line = "$path 1 4.1666667e-10"
  foreach n 0 1 2 3 4 5 6 7
    let on = -1
    let later = -1
    meas tran on when v(g$path$n)=0.6 rise=1
    if on > 0
      let t_later = on + 1.5*period
      meas tran later when v(g$path$n)=0.6 rise=1 td=$&t_later
    end
    if later > 0
      if later < on + 2.5*period
        set line = "$line $&on"
      else
        set line = "$line nan"
      end
    else
      set line = "$line nan"
    end
  end
  echo "$line" >> ali_step.seg
end
.endc
.end
