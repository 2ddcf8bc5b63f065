#include "meltcore.h"

#ifndef MELTCORE_DIGEST
#error "MELTCORE_DIGEST is set by meltcore/Makefile.inc"
#endif

static_assert(sizeof(MELTCORE_DIGEST) == 17, "MELTCORE_DIGEST is not 16 hex digits");

namespace meltcore {

const char *const package_version = "0.2";
const char *const sources_digest = MELTCORE_DIGEST;

}
