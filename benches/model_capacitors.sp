SICARD model: MDAC capacitors, each bottom plate against its summing node
* Every switch is off, each bottom plate is driven from the bench at the
* input common mode, and the summing nodes are held at vcm_in's level. One
* bottom plate a side is driven at a time, and the current into the summing
* node gives its capacitance to the top plate at 1 MHz. The feedback plate
* carries both halves of Cf.

vdd vdd 0 {vdd}
voff off 0 0
von on 0 {vdd}
vsump sump 0 dc 0.25 ac 0
vsumn sumn 0 dc 0.25 ac 0

xmdac plate_inp plate_inn sump sumn plate_fbp plate_fbn refp refn vcm_in off off
+ off off off off off off on on on on on on off off off off off off on on on on on on off off off vdd 0 mdac
rrefp refp 0 1G
rrefn refn 0 1G
rvcm vcm_in 0 1G
rinp plate_inp 0 1G
rinn plate_inn 0 1G
rfbp plate_fbp 0 1G
rfbn plate_fbn 0 1G

vcfp xmdac.cfp 0 dc 0.6 ac 0
vcfn xmdac.cfn 0 dc 0.6 ac 0
vb1p xmdac.bp1 0 dc 0.6 ac 0
vb1n xmdac.bn1 0 dc 0.6 ac 0
vb2p xmdac.bp2 0 dc 0.6 ac 0
vb2n xmdac.bn2 0 dc 0.6 ac 0
vb3p xmdac.bp3 0 dc 0.6 ac 0
vb3n xmdac.bn3 0 dc 0.6 ac 0
vb4p xmdac.bp4 0 dc 0.6 ac 0
vb4n xmdac.bn4 0 dc 0.6 ac 0
vb5p xmdac.bp5 0 dc 0.6 ac 0
vb5n xmdac.bn5 0 dc 0.6 ac 0
vb6p xmdac.bp6 0 dc 0.6 ac 0
vb6n xmdac.bn6 0 dc 0.6 ac 0

.control
set num_threads=1
foreach plate cf b1 b2 b3 b4 b5 b6
  alter @v{$plate}p[acmag] = 1
  alter @v{$plate}n[acmag] = 1
  ac lin 1 1meg 1meg
  let positive = abs(imag(i(vsump))) / (2 * pi * 1e6)
  let negative = abs(imag(i(vsumn))) / (2 * pi * 1e6)
  echo "$plate $&positive $&negative" >> capacitors.dat
  destroy
  alter @v{$plate}p[acmag] = 0
  alter @v{$plate}n[acmag] = 0
end
.endc
.end
