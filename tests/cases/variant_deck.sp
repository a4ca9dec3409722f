* variant test deck: levels typed for the deck reader
* ==============================================================================
* variant_deck.sp  Levels of a wrapper, typed for the tests
* ==============================================================================

* Levels of the 3.3 V domain
.param vmax    = 3.6
.PARAM Vglitch = 5.5
.param vrail   = 5.5

.end
