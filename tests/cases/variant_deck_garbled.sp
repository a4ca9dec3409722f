* variant test deck: levels that the deck reader must refuse
* ==============================================================================
* variant_deck_garbled.sp  Garbled and repeated levels, typed for the tests
* ==============================================================================

.param vmax    = 3.6
.param vmax    = 1.98
.param vrail   = {50 + vtlp}
.param vglitch = 5.5 V

.end
