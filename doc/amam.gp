# doc/amam.png from doc/amam.csv (make amam)
set terminal pngcairo size 640,440 font ",9"
set output "doc/amam.png"
set datafile separator ","
set grid
set key below horizontal
set xlabel "code magnitude (units)"
set ylabel "output amplitude (V)"
set y2label "phase (degrees)"
set ytics nomirror
set y2tics
plot "doc/amam.csv" using ($1 == 150 && strcol(2) eq "i" ? $3 : 1/0):5 with linespoints title "I alone, 150 MHz", \
     "" using ($1 == 150 && strcol(2) eq "q" ? $4 : 1/0):5 with linespoints title "Q alone, 150 MHz", \
     "" using ($1 == 150 && strcol(2) eq "diagonal" ? $3 : 1/0):5 with linespoints title "I = Q, 150 MHz", \
     "" using ($1 == 300 && strcol(2) eq "diagonal" ? $3 : 1/0):5 with points pt 6 ps 1.5 title "I = Q, 300 MHz", \
     "" using ($1 == 150 && strcol(2) eq "diagonal" ? $3 : 1/0):7 axes x1y2 with linespoints dt 2 title "phase, I = Q"
