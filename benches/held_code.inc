* ----------------------------------------------------------------------------
* held_code.inc   code held by the drift decks
* ----------------------------------------------------------------------------
* the code that calibration finds at tt on the extracted core (system bench,
* sign-off run of c9b274d)
.param held_code=31
