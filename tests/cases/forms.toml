# Pole sets for the form rule, as magnitudes of real poles in rad/s, or a real pole and a pair (w0, Q).
# Each case gives the form that the rule must choose.

[[case]]
name = "spacing_10_10"
real = [1.0, 10.0, 100.0]
form = "exact"

[[case]]
name = "spacing_100_10"
real = [1.0, 100.0, 1000.0]
form = "complex_pair"

[[case]]
name = "spacing_10_100"
real = [1.0, 10.0, 1000.0]
form = "exact"

[[case]]
name = "spacing_11_11"
real = [1.0, 11.0, 121.0]
form = "complex_pair"

[[case]]
name = "spacing_12_12"
real = [1.0, 12.0, 144.0]
form = "real"

# (1 + s/0.3)(1 + s/0.45 + s^2): b2^2 < 4 b1 b3 suggests a complex pair, yet all three roots are real
[[case]]
name = "misfire"
pole = 0.3
pair = [1.0, 0.45]
form = "exact"

[[case]]
name = "dominant_not_separated"
pole = 0.2
pair = [1.0, 0.6]
form = "exact"

[[case]]
name = "close_pair_1000_3000"
real = [1.0, 1000.0, 3000.0]
form = "complex_pair"

# just inside and outside the spacing of 12
[[case]]
name = "spacing_just_inside"
real = [1.0, 12.01, 144.5]
form = "real"

[[case]]
name = "spacing_just_outside"
real = [1.0, 11.99, 500.0]
form = "complex_pair"

# just inside and outside p1/(Q w0) of 0.1, with a pair of Q 2 at w0 = 100 (Q w0 = 200)
[[case]]
name = "separation_just_inside"
pole = 19.9
pair = [100.0, 2.0]
form = "complex_pair"

[[case]]
name = "separation_just_outside"
pole = 20.1
pair = [100.0, 2.0]
form = "exact"

# the same bounds with a pair of Q 0.4 at w0 = 100 (Q w0 = 40)
[[case]]
name = "separation_low_q_just_inside"
pole = 3.98
pair = [100.0, 0.4]
form = "complex_pair"

[[case]]
name = "separation_low_q_just_outside"
pole = 4.02
pair = [100.0, 0.4]
form = "exact"
