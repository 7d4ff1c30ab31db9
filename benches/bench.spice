* The bench around pepvgoref: its load, its trim pins, a unit resistor and a nodeset
.include pins.spice
Cload vref 0 5p

* the tester's meter on ATB
Rmeter atb meter 1k
Cmeter meter 0 10p
Rmeter_input meter 0 1G

* One unit of the core's resistors (res_high_po, W 1, L 20) at this corner and temperature,
* with 1 V across it, so that the live test reads the branch current from R2b's own value.
Vunit unit 0 DC 1
Xunit unit 0 0 sky130_fd_pr__res_high_po W=1 L=20

* At -40 C the stepping of the operating point can fail, and the dead zone is a solution too.
.nodeset v(vref)=1.11

.control
set num_threads=1
.endc
