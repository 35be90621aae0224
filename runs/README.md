# Run records

Decks and printed figures of the design runs that the documents cite. They are plain ngspice decks run from the project root after `make netlist`, with the corner header of the same folder (header_CORNER.sp holds the kit's corner libraries, the temperature and the supplies). The .txt beside a deck holds the lines that the deck printed in the run cited. Waveforms are not kept.
