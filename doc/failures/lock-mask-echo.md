# Lock mask cleared by a stale status snapshot

The register port masks lock after a forced or restart load until a status snapshot echoes that load's acknowledge toggle. The first version compared the echo of the last received snapshot with the request toggle. When two loads followed each other with no snapshot received in between, as after a port reset during a clock stop (the forced load, then the held restart), the snapshot from before both loads carried the same toggle value as the second one. The mask cleared one cycle after the launch, and lock read 1 for five `pclk` cycles while the controller had already restarted its search. The smoke testbench's case of a port reset during a stop found it.

Fix: a snapshot may clear the mask only if it is the second one taken after the launch. The core takes a new snapshot only after the port has taken the one before, so the second snapshot was taken after the launch, when every earlier load had already been acknowledged, and its echo is unambiguous.

The same case showed a second hole. A port reset clears clock_ok and the held restart, so a stop that began before the reset queued no restart. A time-out before the detector has seen its first change now counts as a stop too.

The five cycles were read from that case's run on the register port as first written, before commit 5fdeae7, which was not recorded.
