# doc/spectrum.png from doc/spectrum.csv (make replicas)
set terminal pngcairo size 640,400 font ",9"
set output "doc/spectrum.png"
set datafile separator ","
set grid
set key bottom left
set xlabel "offset from the carrier (MHz)"
set ylabel "dBc, largest bin in each 9.4 MHz"
set yrange [-160:5]
plot "doc/spectrum.csv" using ($1 == 300 ? $2 : 1/0):3 with lines lw 1 title "fs = 300 MHz", \
     "" using ($1 == 150 ? $2 : 1/0):3 with lines lw 1 title "fs = 150 MHz", \
     -65 with lines dt 2 lc rgb "black" title "-65 dBc"
