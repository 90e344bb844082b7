mamori_pkg.sv
sync_level.sv
reset_sync.sv
toggle_handshake.sv
prbs7_generator.sv
sideband_responder.sv
tx_presets.sv
tx_gearbox.sv
mamori_tx.sv
rx_fifo.sv
prbs7_checker.sv
word_aligner.sv
sideband_requester.sv
rx_lane_trainer.sv
rx_sequencer.sv
rx_registers.sv
rx_forward.sv
mamori_rx.sv
