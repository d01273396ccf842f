#!/usr/bin/env tclsh
# Tests of benches/spectrum.tcl on records with known answers

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches spectrum.tcl]

# points samples of amplitude sin(2 pi cycles k / points + phase), plus
# tones given as {bin amplitude}, plus an offset
proc record {points cycles amplitude {tones {}} {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        set value [expr {$offset + $amplitude * sin(2 * $pi * $cycles * $k / $points + 0.3)}]
        foreach tone $tones {
            lassign $tone bin size
            set value [expr {$value + $size * cos(2 * $pi * $bin * $k / $points + 1.1)}]
        }
        lappend samples $value
    }
    return $samples
}

# coherent bins: odd, nearest to the frequency
check "2 MHz in 4096 points: 409 periods" [expr {[value {coherent_cycles 4096 2e6 20e6}] == 409}]
check "9.9 MHz in 4096 points: 2027 periods" [expr {[value {coherent_cycles 4096 9.9e6 20e6}] == 2027}]
check "2 MHz in 16384 points: 1639 periods" [expr {[value {coherent_cycles 16384 2e6 20e6}] == 1639}]
check "9.9 MHz in 16384 points: 8111 periods" [expr {[value {coherent_cycles 16384 9.9e6 20e6}] == 8111}]
check "3 periods stay 3" [expr {[value {coherent_cycles 64 937500 20e6}] == 3}]
check "1000 points: fails" [fails {coherent_cycles 1000 2e6 20e6}]
check "above Nyquist: fails" [fails {coherent_cycles 4096 11e6 20e6}]

# a sine and a tone a thousand times smaller: 60 dB, whatever the sign or
# the offset, and 6 dB less with the tone doubled
check "tone 60 dB down" [close_to [value {sndr_db [record 256 7 1.0 {{30 0.001}}] 7}] 60.0 1e-6]
check "negative sine: 60 dB" [close_to [value {sndr_db [record 256 7 -1.0 {{30 0.001}}] 7}] 60.0 1e-6]
check "offset left out: 60 dB" [close_to [value {sndr_db [record 256 7 1.0 {{30 0.001}} 5.0] 7}] 60.0 1e-6]
check "tone doubled: 53.98 dB" [close_to [value {sndr_db [record 256 7 1.0 {{30 0.002}}] 7}] 53.9794 1e-4]
check "two tones add in power: 56.99 dB" \
    [close_to [value {sndr_db [record 256 7 1.0 {{30 0.001} {51 0.001}}] 7}] 56.9897 1e-4]

# a tone at Nyquist counts once: rms 0.001 against 1 / sqrt(2)
set samples [record 256 7 1.0]
set nyquist {}
foreach value $samples sign [lrepeat 128 1 -1] { lappend nyquist [expr {$value + 0.001 * $sign}] }
check "tone at Nyquist: 56.99 dB" [close_to [value {sndr_db $nyquist 7}] 56.9897 1e-4]

# the signal must be the largest bin
check "tone above the sine: fails" [fails {sndr_db [record 256 7 0.001 {{30 1.0}}] 7}]
check "wrong signal bin: fails" [fails {sndr_db [record 256 7 1.0 {{30 0.001}}] 9}]
check "bin beyond the record: fails" [fails {sndr_db [record 256 7 1.0 {{30 0.001}}] 128}]

# an ideal 10-bit quantiser at -0.5 dBFS: 61.96 - 0.5 dB, within the
# scatter of a coherent record
set full 512.0
set amplitude [expr {$full * 10 ** (-0.5 / 20)}]
set codes [lmap value [record 4096 409 $amplitude] { expr {floor($full + $value)} }]
set sndr [value {sndr_db $codes 409}]
check "10-bit quantiser: 61.46 dB" [close_to $sndr 61.46 0.15]
check "10-bit quantiser: ENOB 9.92" [close_to [value {enob_bits $sndr}] 9.917 0.03]
set codes [lmap value [record 4096 409 $amplitude] { expr {floor($full + $value) - fmod(floor($full + $value), 2)}}]
check "9-bit quantiser: 6 dB less" [close_to [value {expr {$sndr - [sndr_db $codes 409]}}] 6.02 0.2]
check "ENOB of 61.96 dB: 10 bits" [close_to [enob_bits 61.96] 10.0 1e-9]
check "ENOB of 1.76 dB: 0 bits" [close_to [enob_bits 1.76] 0.0 1e-9]

# short, garbled and uneven records
check "empty record: fails" [fails {sndr_db {} 1}]
check "8 points: fails" [fails {sndr_db [record 8 1 1.0] 1}]
check "255 points: fails" [fails {sndr_db [lrange [record 256 7 1.0] 1 end] 7}]
set garbled [record 256 7 1.0 {{30 0.001}}]
lset garbled 100 0.5.1
check "garbled sample: fails" [fails {sndr_db $garbled 7}]

puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0}]
