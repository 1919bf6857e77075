* 16 write drivers on VG with their lumped global lines

.subckt driver_columns dq drven vg vdd
xdrv0 dq drven 0 0 vg gn0 gnb0 vdd 0 write_driver
cn0 gn0 0 15f
cnb0 gnb0 0 15f
rw0 gn0 gf0 1.5k
rwb0 gnb0 gfb0 1.5k
cf0 gf0 0 330f
cfb0 gfb0 0 330f
xdrv1 dq drven 0 0 vg gn1 gnb1 vdd 0 write_driver
cn1 gn1 0 15f
cnb1 gnb1 0 15f
rw1 gn1 gf1 1.5k
rwb1 gnb1 gfb1 1.5k
cf1 gf1 0 330f
cfb1 gfb1 0 330f
xdrv2 dq drven 0 0 vg gn2 gnb2 vdd 0 write_driver
cn2 gn2 0 15f
cnb2 gnb2 0 15f
rw2 gn2 gf2 1.5k
rwb2 gnb2 gfb2 1.5k
cf2 gf2 0 330f
cfb2 gfb2 0 330f
xdrv3 dq drven 0 0 vg gn3 gnb3 vdd 0 write_driver
cn3 gn3 0 15f
cnb3 gnb3 0 15f
rw3 gn3 gf3 1.5k
rwb3 gnb3 gfb3 1.5k
cf3 gf3 0 330f
cfb3 gfb3 0 330f
xdrv4 dq drven 0 0 vg gn4 gnb4 vdd 0 write_driver
cn4 gn4 0 15f
cnb4 gnb4 0 15f
rw4 gn4 gf4 1.5k
rwb4 gnb4 gfb4 1.5k
cf4 gf4 0 330f
cfb4 gfb4 0 330f
xdrv5 dq drven 0 0 vg gn5 gnb5 vdd 0 write_driver
cn5 gn5 0 15f
cnb5 gnb5 0 15f
rw5 gn5 gf5 1.5k
rwb5 gnb5 gfb5 1.5k
cf5 gf5 0 330f
cfb5 gfb5 0 330f
xdrv6 dq drven 0 0 vg gn6 gnb6 vdd 0 write_driver
cn6 gn6 0 15f
cnb6 gnb6 0 15f
rw6 gn6 gf6 1.5k
rwb6 gnb6 gfb6 1.5k
cf6 gf6 0 330f
cfb6 gfb6 0 330f
xdrv7 dq drven 0 0 vg gn7 gnb7 vdd 0 write_driver
cn7 gn7 0 15f
cnb7 gnb7 0 15f
rw7 gn7 gf7 1.5k
rwb7 gnb7 gfb7 1.5k
cf7 gf7 0 330f
cfb7 gfb7 0 330f
xdrv8 dq drven 0 0 vg gn8 gnb8 vdd 0 write_driver
cn8 gn8 0 15f
cnb8 gnb8 0 15f
rw8 gn8 gf8 1.5k
rwb8 gnb8 gfb8 1.5k
cf8 gf8 0 330f
cfb8 gfb8 0 330f
xdrv9 dq drven 0 0 vg gn9 gnb9 vdd 0 write_driver
cn9 gn9 0 15f
cnb9 gnb9 0 15f
rw9 gn9 gf9 1.5k
rwb9 gnb9 gfb9 1.5k
cf9 gf9 0 330f
cfb9 gfb9 0 330f
xdrv10 dq drven 0 0 vg gn10 gnb10 vdd 0 write_driver
cn10 gn10 0 15f
cnb10 gnb10 0 15f
rw10 gn10 gf10 1.5k
rwb10 gnb10 gfb10 1.5k
cf10 gf10 0 330f
cfb10 gfb10 0 330f
xdrv11 dq drven 0 0 vg gn11 gnb11 vdd 0 write_driver
cn11 gn11 0 15f
cnb11 gnb11 0 15f
rw11 gn11 gf11 1.5k
rwb11 gnb11 gfb11 1.5k
cf11 gf11 0 330f
cfb11 gfb11 0 330f
xdrv12 dq drven 0 0 vg gn12 gnb12 vdd 0 write_driver
cn12 gn12 0 15f
cnb12 gnb12 0 15f
rw12 gn12 gf12 1.5k
rwb12 gnb12 gfb12 1.5k
cf12 gf12 0 330f
cfb12 gfb12 0 330f
xdrv13 dq drven 0 0 vg gn13 gnb13 vdd 0 write_driver
cn13 gn13 0 15f
cnb13 gnb13 0 15f
rw13 gn13 gf13 1.5k
rwb13 gnb13 gfb13 1.5k
cf13 gf13 0 330f
cfb13 gfb13 0 330f
xdrv14 dq drven 0 0 vg gn14 gnb14 vdd 0 write_driver
cn14 gn14 0 15f
cnb14 gnb14 0 15f
rw14 gn14 gf14 1.5k
rwb14 gnb14 gfb14 1.5k
cf14 gf14 0 330f
cfb14 gfb14 0 330f
xdrv15 dq drven 0 0 vg gn15 gnb15 vdd 0 write_driver
cn15 gn15 0 15f
cnb15 gnb15 0 15f
rw15 gn15 gf15 1.5k
rwb15 gnb15 gfb15 1.5k
cf15 gf15 0 330f
cfb15 gfb15 0 330f
.ends driver_columns
