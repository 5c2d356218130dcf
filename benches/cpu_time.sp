* ==============================================================================
* cpu_time.sp    CPU seconds of the analysis just run
* ==============================================================================
* Sourced at the end of a deck's control block, after `rusage time > rusage.txt`.
* It loads as a circuit of its own, so nothing may follow it in the deck.
.control
fopen usage rusage.txt
fread line $usage length
fclose $usage
strstr offset "$line" "="
let offset = $offset + 1
strslice seconds "$line" $&offset 40
echo cpu_seconds = $seconds
.endc
.end
