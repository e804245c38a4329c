#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace cuvol::session {

std::string read_deck(const std::filesystem::path& path);
std::string fill_deck(const std::string& deck, const std::map<std::string, std::string>& fields);

}
