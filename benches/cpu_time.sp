* ==============================================================================
* cpu_time.sp    CPU seconds of this ngspice process
* ==============================================================================
* Sourced at the end of a deck's control block. It loads as a circuit of its
* own, so nothing may follow it in the deck.
*
* Read user and system ticks from /proc, since rusage's analysis time is
* elapsed time and doubles when twice as many runs as cores go together.
* ngspice takes $$ as its own process id and strips quotes and commas, so the
* fields are cut at a letter, and dd writes the file, since ngspice keeps > for
* its own output.
.control
shell cat /proc/$$/stat | tr [:blank:] Q | cut -dQ -f14-15 | tr Q + | dd of=cpu_ticks.txt status=none
shell getconf CLK_TCK | dd of=cpu_clock.txt status=none

fopen usage cpu_ticks.txt
fread ticks $usage length
fclose $usage
fopen usage cpu_clock.txt
fread clock $usage length
fclose $usage

let seconds = ($ticks) / $clock
echo cpu_seconds = $&seconds
.endc
.end
