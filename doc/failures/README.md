# Design failures

Each note records a failure met while a block was designed, with its cause and the fix that the block now carries. The figures in the notes come from block-level development runs on the schematic at the corner named beside them, made while the block was designed. Those development decks are not part of the repository, and the figures are not sign-off figures. The sign-off figures are in the results table of the top-level README.
