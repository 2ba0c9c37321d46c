// ============================================================================
//  stamp.hpp  Step stamps of configuration keys and model files
// ============================================================================
#pragma once

#include "config/config.hpp"

#include <string>
#include <vector>

namespace uftex::config {

// Steps with a stamp, in flow order
const std::vector<std::string>& stamped_steps();

// Keys of the resolved configuration that the step reads, as dotted paths. A path names a
// whole table where the step reads every key of it, so keys added later are held too.
std::vector<std::string> keys_read(const Config& config, const std::string& step);

// One "dotted.key = value" line for every key the step reads, then the digest of the model
// library and every file that it includes (and of the kit Liberty for characterisation)
std::string stamp_text(const Config& config, const std::string& step);

// Writes the text unless the file already holds it, so the file's mtime moves only on a
// change; true when written
bool write_stamp(const std::string& path, const std::string& text);

}  // namespace uftex::config
