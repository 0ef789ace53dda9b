// Error type
#pragma once

#include <stdexcept>
#include <string>

namespace tavel {

// Every refused input or failed solve is reported through this type, and the
// command line turns it into a message and exit status 1.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace tavel
