TDC: levels held high for over 30 ns after start-up at ss
=========================================================

On the 1 ps ramp at ss, levels 24 to 28 and 70 to 73 read high in every
conversion from 19 ns, where the ramp starts, up to their own rising
thresholds 6 to 58 conversions later (48 ns for level 24). Their rising
thresholds therefore all fell on the ramp's first conversion, and the
bench read rising steps of 67 and 45 ps. The 4 ps ramp at ss places the
same thresholds 12 to 16 ps apart, because it crosses them only after 65 ns. Every
level settles in time at tt and with mismatch sample 1 at tt.

The cause is not known. The 4 ps ramp shows the same levels falling at the
right phase by 47 ns, so the state that holds them clears between 19 and
about 48 ns. The post script now fails where more than two thresholds lie
at the first ramp conversion. The settling time of the deck (19 ns) must
grow at ss, or the start-up be mended, before the bench can read ss. Apart
from those levels, the ss run reads rising steps up to 18 ps, falling steps
up to 14 ps and four reversed levels on the folds (levels 6, 14, 22 and 38).
