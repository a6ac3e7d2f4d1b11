# sar8: 8-bit differential asynchronous SAR ADC with top-plate sampling
kit                       ihp-sg13g2
bits                      8
vdd_v                     1.2
vcm_v                     0.6
fs_msps                   50
fs_target_msps            100
full_scale_vppd           1.6
fft_points                64
fin_bin                   31
input_dbfs                -1

# design targets of the noise budget
comparator_noise_lsb      0.15
sampled_noise_lsb         0.1
matching_lsb              0.08

# integration share of a 0.5 LSB decision at ss and 125 C: the pair is widened
# past the noise target so that slow transistors at -40 C, where the pair at a
# 0.6 V common mode is threshold-limited, still finish a conversion in half a period
comparator_integration_ps 68

# decision of a 0.5 LSB input at ss and 125 C by the comparator extracted with
# wiring resistance, which the logic is timed with
comparator_decision_ps    242

# wiring of the extracted comparator on xp and on latp, each side
comparator_wiring_x_ff    7.0
comparator_wiring_latch_ff 7.5

# peak error of the signal-dependent switch resistance on the differential input
switch_distortion_lsb     0.25
boot_cap_ff               200
boot_parasitic_ff         20

# top-plate wiring before layout, and the most that the Catt trim must absorb
top_plate_wiring_ff       30
top_plate_wiring_max_ff   80
trim_bits                 3

# the settling share of a bit cycle at ss and 125 C, in which a bit settles through
# its driver between its latch and the next rising clkc (about 300 ps, less the
# buffer), and the error that the drivers are sized for, below the 0.25 LSB of the
# settling row to leave room for the driver's own delay
dac_settling_ps           120
dac_settling_lsb          0.1

# the receiver's load on each of d[7:0] and done
output_load_ff            10

# wiring on every internal net of the logic until it has a layout
logic_wiring_ff           1.5

# the package between the supply and vdd, and the droop of vdd from the sampling
# instant to any decision of the same conversion that the decoupling is sized for,
# below the droop row's 2.4 mV because the fft bench reads up to 1.3 times the
# tool's figure at ff_cold, where the conversion draws its charge fastest
package_l_nh              1
package_r_ohm             0.5
droop_mv                  1.8

# charge from vdd per conversion: the logic bench's largest conversion (from its
# falling clk to the next, 7078 fC at ff_cold) and its largest return to tracking
# (1647 fC at ff_cold), with the drivers' lumped loads; and the comparator extracted
# with wiring resistance, 205 fJ a comparison at most (171 fC, at ff and 125 C)
conversion_charge_fc      7080
return_charge_fc          1650
comparator_charge_fc      171
