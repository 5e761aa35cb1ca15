The decks in old/ are the single-arc form that the cell decks replaced, one point each of sky130_fd_sc_hd__lpflow_isobufsrc_2 at tt_025C_1v80. They were written by `tilk::measure::sweep_deck` at commit 1320077, with the path of the kit's models replaced by the placeholder `{models}`. tests/cell_deck.rs runs them beside one cell deck that holds all four.
